from .mdac import size_mdac
from .spec import Spec

__all__ = ["Spec", "size_mdac"]
__version__ = "0.1.0"
