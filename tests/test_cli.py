import os
import subprocess
import sys
from pathlib import Path

from conftest import table_folder

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"
SCHEMATIC = ROOT / "xschem" / "ota.sch"
API = "from namset import Spec, size_mdac; print(size_mdac(Spec.load('specs/mdac.yaml')).table())"


def namset(*arguments, tables=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if tables:
        environment["NAMSET_TABLES"] = str(tables)
    return subprocess.run([sys.executable, "-m", "namset", *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def size(spec, *arguments, tables=None):
    return namset("size", "mdac", "--spec", spec, "--schematic", SCHEMATIC, *arguments,
                  tables=tables or table_folder())


# the API as the mission writes it

def test_api_line():
    environment = dict(os.environ, PYTHONPATH=str(ROOT), NAMSET_TABLES=str(table_folder()))
    run = subprocess.run([sys.executable, "-c", API], cwd=ROOT, env=environment, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr
    assert "\nss_hot " in run.stdout
    assert "\nmisses: " in run.stdout
