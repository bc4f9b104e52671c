import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def header(process="tt", temperature=27, vdd=3.3, seed=None):
    section = f"mos_{process}_mismatch" if seed is not None else f"mos_{process}"
    lines = [f"* run at {process}, {vdd} V, {temperature} C",
             f".lib {MODELS / 'cornerMOShv.lib'} {section}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so xschem/ota.sch cannot be netlisted")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's xschemrc cannot be found")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"{rcfile} does not exist")

    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    output = tmp_path_factory.mktemp("xschem")
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2", PWD=str(output))
    command = [
        xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-o", str(output), str(ROOT / "xschem" / "ota.sch"),
    ]
    run = subprocess.run(command, cwd=output, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    netlist = output / "ota.spice"
    if run.returncode != 0 or not netlist.is_file():
        pytest.fail(f"xschem exited with {run.returncode}\n{run.stdout}\n{run.stderr}")
    return netlist


def table_folder():
    folder = Path(os.environ.get("NAMSET_TABLES") or ROOT / "build" / "tables").resolve()
    if not (folder / "sg13_hv_nmos-tt-27C.npz").is_file():
        pytest.fail(f"no tables in {folder}; make tables builds them")
    return folder
