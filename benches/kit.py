import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run(deck, folder):
    folder = Path(folder)
    spiceinit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise KitError(f"{spiceinit} does not exist")
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    # the kit's .spiceinit loads the psp103 models, and ngspice reads it from the run folder only
    shutil.copy(spiceinit, folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=environment,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        print(output, file=sys.stderr)
        raise KitError(f"ngspice failed on {deck}")
    return result.stdout


PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.M)


def printed(output):
    values = {}
    for name, value in PRINTED.findall(output):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise KitError(f"ngspice printed {name} = {value}, not a number") from None
    return values


def printed_all(output, name):
    return [float(value) for found, value in PRINTED.findall(output) if found.lower() == name]
