import hashlib
import os
import re
from functools import cached_property
from pathlib import Path

CORNER_LIBRARY = "cornerMOShv.lib"
MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


class Kit:
    """The process kit's ngspice set-up under PDK_ROOT."""

    def __init__(self, name="ihp-sg13g2", root=None):
        self.name = name
        self.root = Path(root) if root else pdk_root()
        self.ngspice = self.root / name / "libs.tech" / "ngspice"
        self.models = self.ngspice / "models"
        self.spiceinit = self.ngspice / ".spiceinit"
        self.corner_library = self.models / CORNER_LIBRARY
        for path in (self.spiceinit, self.corner_library):
            if not path.is_file():
                raise KitError(f"{path} does not exist, so {name} is not an ngspice kit under {self.root}")

    @cached_property
    def sections(self):
        text = self.corner_library.read_text(errors="replace")
        return tuple(re.findall(r"^\s*\.lib\s+(\S+)", text, re.I | re.M))

    def section(self, corner):
        section = f"mos_{corner}"
        if section not in self.sections:
            plain = ", ".join(name[4:] for name in self.sections if name.startswith("mos_") and name.count("_") == 1)
            raise KitError(f"{self.corner_library} has no section {section}; its corners are {plain}")
        return section

    @cached_property
    def subcircuits(self):
        path = self.models / "sg13g2_moshv_mod.lib"
        if not path.is_file():
            raise KitError(f"{path} does not exist")
        return tuple(re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.I | re.M))

    def device(self, name):
        if name not in self.subcircuits:
            raise KitError(f"{self.models / 'sg13g2_moshv_mod.lib'} has no subcircuit {name}; "
                           f"it has {', '.join(self.subcircuits)}")
        return name

    @cached_property
    def models_sha256(self):
        digest = hashlib.sha256()
        for name in MODEL_FILES:
            path = self.models / name
            if not path.is_file():
                raise KitError(f"{path} does not exist")
            digest.update(name.encode() + b"\0" + path.read_bytes())
        return digest.hexdigest()

    def environment(self):
        return dict(os.environ, PDK_ROOT=str(self.root), PDK=self.name, OMP_NUM_THREADS="1")

    @cached_property
    def mim(self):
        """cap_cmim per square um and per um of edge, for each section of cornerCAP.lib."""
        corners = self.models / "cornerCAP.lib"
        devices = self.models / "capacitors_mod.lib"
        for path in (corners, devices):
            if not path.is_file():
                raise KitError(f"{path} does not exist")
        fringe = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", devices.read_text(errors="replace"), re.I)
        edge = re.search(r"\bCJSW\s*=\s*([\d.eE+-]+)", fringe.group(1)) if fringe else None
        if edge is None:
            raise KitError(f"{devices} has no cmim_core model with CJSW")
        found = {}
        for name, body in re.findall(r"^\.LIB\s+cap_(typ|bcs|wcs)\s*$(.*?)^\.ENDL", corners.read_text(errors="replace"),
                                     re.I | re.M | re.S):
            area = re.search(r"\.param\s+cap_carea\s*=\s*([\d.eE+*-]+)", body, re.I)
            if area is None:
                raise KitError(f"{corners} section cap_{name} sets no cap_carea")
            value = 1.0
            for factor in area.group(1).split("*"):
                value *= float(factor)
            found[name.lower()] = (value, float(edge.group(1)))
        missing = {"typ", "bcs", "wcs"} - set(found)
        if missing:
            raise KitError(f"{corners} has no section {', '.join(sorted('cap_' + name for name in missing))}")
        return found
