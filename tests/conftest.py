import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import kit
import stage_netlist

ROOT = Path(__file__).resolve().parents[1]

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def header(process="tt", temperature=27, vdd=3.3, seed=None, cap=None):
    section = f"mos_{process}_mismatch" if seed is not None else f"mos_{process}"
    lines = [f"* run at {process}, {vdd} V, {temperature} C",
             f".lib {MODELS / 'cornerMOShv.lib'} {section}"]
    if cap is not None:
        lines.append(f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# The Makefile runs the scripts of layout/ and benches/ with this tree's namset package ahead of an
# installed one, and KLayout with this tree's layout/ on KLAYOUT_PYTHONPATH.
def script_environment(*folders, **variables):
    paths = [str(ROOT / folder) for folder in folders or (".",)]
    return dict(os.environ, PYTHONPATH=os.pathsep.join(paths), **variables)


def klayout_paths(tree):
    return os.pathsep.join((str(tree), str(tree / "layout")))


def run_command(script, netlist, folder, header_text, *arguments):
    """A command bench as the sign-off starts it; figures holds every value printed under each name."""
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    environment = script_environment(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                                     SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return run, figures


def xschem_netlist(tmp_path_factory, cell):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail(f"xschem is not on PATH, so xschem/{cell}.sch cannot be netlisted")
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
        "--tcl", f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
        "-o", str(output), str(ROOT / "xschem" / f"{cell}.sch"),
    ]
    run = subprocess.run(command, cwd=output, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    netlist = output / f"{cell}.spice"
    if run.returncode != 0 or not netlist.is_file() or "IS MISSING" in netlist.read_text():
        pytest.fail(f"xschem exited with {run.returncode}\n{run.stdout}\n{run.stderr}")
    return netlist


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    return xschem_netlist(tmp_path_factory, "ota")


@pytest.fixture(scope="session")
def mdac_netlist(tmp_path_factory):
    return xschem_netlist(tmp_path_factory, "mdac")


# A comparison with a simulation that lies beyond its aim is a miss. It passes only while signoff/pending
# lists it under its row with the figure that the test prints, so that a figure that moves fails again.
def listed_miss(row, figure, pending=ROOT / "signoff" / "pending"):
    for line in Path(pending).read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [row]:
            if figure not in line:
                pytest.fail(f"{figure} is beyond its aim, and row {row} of signoff/pending does not give it")
            print(f"listed miss {row}: {figure}")
            return
    pytest.fail(f"{figure} is beyond its aim, and signoff/pending has no row {row}")


# The only input that the tests take from build/: the full gm/ID tables, which make tables writes there
# or in $NAMSET_TABLES and make test builds before pytest starts. A missing set fails the test.
def table_folder():
    folder = Path(os.environ.get("NAMSET_TABLES") or ROOT / "build" / "tables").resolve()
    if not (folder / "sg13_hv_nmos-tt-27C.npz").is_file():
        pytest.fail(f"no tables in {folder}; make tables builds them")
    return folder


OPERATING_POINT = """\
* operating point of the stage
{header}.include stage.spice
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 0.9
vin vin 0 0.6
vdac vdac 0 {vdac}
vp1 p1 0 {p1}
vp1e p1e 0 {p1}
vp2 p2 0 {p2}
cload vout 0 0.5p
xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac
.control
op
{prints}
.endc
.end
"""


def probe(element, quantity):
    kind = "nsg13_hv_pmos" if element.model == "sg13_hv_pmos" else "nsg13_hv_nmos"
    return f"@n.xdut.{element.name}.{kind}[{quantity}]"


def operating_point(netlist, folder, corner, prints, level=None, amplifying=True):
    copy, _ = stage_netlist.stage_copy(netlist.read_text(), level, False)
    (folder / "stage.spice").write_text(copy)
    vdd = corner["vdd"]
    deck = folder / "op.sp"
    deck.write_text(OPERATING_POINT.format(header=header(**corner), vdd=vdd, vdac=0.5 if amplifying else 0.3,
                                           p1=0 if amplifying else vdd, p2=vdd if amplifying else 0,
                                           prints="\n".join(f"print {name}" for name in prints)))
    output = kit.run(deck, folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if line.startswith("@n.") and " = " in line)}


def unit_capacitor(cap):
    # cap_cmim of the kit: area term scaled by the corner, 40 aF/um of perimeter
    area = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[cap] * 1.5e-15
    return area * 6 * 6 + 40e-18 * 4 * 6


# KLayout with the kit's PCells, as the Makefile runs it. The kit's PCell library writes its
# preprocessed modules under fixed names in TMPDIR, so the tests' runs keep a folder of their own.
@pytest.fixture(scope="session")
def klayout_environment(tmp_path_factory):
    for tool in ("klayout", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    klayout_path = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not klayout_path.is_dir():
        pytest.fail(f"{klayout_path} does not exist")
    return dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", KLAYOUT_PATH=str(klayout_path),
                TMPDIR=str(tmp_path_factory.mktemp("klayout")))
