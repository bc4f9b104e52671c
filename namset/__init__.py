__all__ = ["Spec", "size_mdac"]
__version__ = "0.1.0"


# loaded on first use, because the layout scripts run namset.netlist under KLayout's own Python
def __getattr__(name):
    if name == "Spec":
        from .spec import Spec
        return Spec
    if name == "size_mdac":
        from .mdac import size_mdac
        return size_mdac
    raise AttributeError(f"module 'namset' has no attribute {name!r}")
