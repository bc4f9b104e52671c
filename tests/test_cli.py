import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from namset import cli
from namset.schematic import read_caps, read_sizes
from namset.spec import Spec
from namset.tables import CORNERS, DEVICES, TEMPERATURES, table_name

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


# exit status

def test_all_met_exits_0():
    run = size(CASES / "tt.yaml")
    assert run.returncode == 0, run.stderr
    assert run.stdout.endswith("misses: none\n")


def test_listed_miss_exits_2():
    run = size(CASES / "noise_miss.yaml")
    assert run.returncode == 2, run.stderr
    assert "\nmisses: noise " in run.stdout
    assert run.stdout.endswith(" at tt, limit 60 uV\n")


def test_refusal_exits_1(tmp_path):
    run = size(CASES / "tt.yaml", tables=tmp_path)
    assert run.returncode == 1
    assert f"{tmp_path}/sg13_hv_nmos-tt-27C.npz: no such table" in run.stderr


@pytest.mark.parametrize("arguments, message", [
    (["size", "mdac", "--bogus"], "namset: error: unrecognized arguments: --bogus"),
    (["size", "mdac", "--fclk"], "namset size: error: argument --fclk: expected one argument"),
    (["size"], "namset size: error: the following arguments are required: stage"),
    (["size", "mdac", "--fclk", "ten"], "namset size: error: argument --fclk: 'ten' is not a quantity"),
])
def test_argument_error_exits_1(arguments, message):
    run = namset(*arguments)
    assert run.returncode == 1
    assert run.stderr.startswith("usage: namset")
    assert run.stderr.endswith(f"\n{message}\n")


# values on the command line

def test_negative_fclk_in_both_spellings():
    joined = namset("size", "mdac", "--fclk=-10e6")
    apart = namset("size", "mdac", "--fclk", "-10e6")
    assert joined.returncode == apart.returncode == 1
    assert joined.stderr == apart.stderr == "namset: --fclk: expected a positive number, got -1e+07\n"


@pytest.mark.parametrize("option, value, reason", [
    ("--gain", "1", "expected a whole number of at least 2, got 1"),
    ("--range", "1.5:0.3", "low end 1.5 V is not below high end 0.3 V"),
    ("--cload", "-1p", "expected a positive number, got -1e-12"),
    ("--settle", "1", "expected a fraction of the output span below 1, got 1"),
    ("--fclk", "30e6", None),
])
def test_bad_value_names_its_option(option, value, reason):
    run = namset("size", "mdac", option, value)
    assert run.returncode == 1
    assert run.stderr.startswith(f"namset: {option}: ")
    assert "mdac.yaml" not in run.stderr
    if reason:
        assert run.stderr == f"namset: {option}: {reason}\n"


def gain_header(stdout):
    header = next(line for line in stdout.splitlines() if line.startswith("corner "))
    return header.split("set ns")[1].split("PM deg")[0].split()


def test_gain_columns_follow_the_range():
    default = size(CASES / "tt.yaml")
    narrow = size(CASES / "tt.yaml", "--range", "0.4:1.4")
    assert default.returncode == narrow.returncode == 0, default.stderr + narrow.stderr
    assert gain_header(default.stdout) == ["A0.3", "dB", "A0.9", "dB", "A1.5", "dB"]
    assert gain_header(narrow.stdout) == ["A0.4", "dB", "A0.9", "dB", "A1.4", "dB"]
    assert "output 0.4 to 1.4 V" in narrow.stdout


def test_negative_temperature_is_a_value():
    assert cli.joined(["tables", "--temperatures", "-40,27", "--", "-1"]) == ["tables", "--temperatures=-40,27",
                                                                             "--", "-1"]


# --write into copies of the first-cut schematics, which hold other sizes than any the solver gives

FIRST_CUT = ROOT / "tests" / "cases" / "write"


def first_cut(folder):
    return [Path(shutil.copy(FIRST_CUT / name, folder / name)) for name in ("ota.sch", "mdac.sch")]


def test_write_sets_both_schematics(tmp_path):
    ota, stage = first_cut(tmp_path)
    run = namset("size", "mdac", "--spec", CASES / "tt.yaml", "--schematic", ota, "--stage", stage, "--write",
                 tables=table_folder())
    assert run.returncode == 0, run.stderr
    last = run.stdout.splitlines()[-1]
    assert re.fullmatch(rf"wrote \d+ values into {re.escape(str(ota))} and 64 into {re.escape(str(stage))}", last)

    printed = {line.split()[0]: line.split() for line in run.stdout.splitlines() if re.match(r"M\d+ ", line)}
    written = read_sizes(ota)
    for number in range(1, 12):
        name = f"M{number}"
        assert (written[name]["w"], written[name]["l"], written[name]["ng"]) == (
            float(printed[name][2]), float(printed[name][3]), int(printed[name][4])), name
    side = float(re.search(r"unit cap_cmim (\S+) x ", run.stdout)[1])
    assert {(cap["w"], cap["l"]) for cap in read_caps(stage).values()} == {(side, side)}
    switches = read_sizes(stage)
    for name, switch in Spec.load(CASES / "tt.yaml").switches.items():
        assert (switches[name]["w"], switches[name]["l"]) == (switch.w, switch.l), name


def test_write_without_stage_sets_the_stage_beside_the_ota(tmp_path):
    ota, stage = first_cut(tmp_path)
    run = namset("size", "mdac", "--spec", CASES / "tt.yaml", "--schematic", ota, "--write", tables=table_folder())
    assert run.returncode == 0, run.stderr
    assert re.fullmatch(rf"wrote \d+ values into {re.escape(str(ota))} and 64 into {re.escape(str(stage))}",
                        run.stdout.splitlines()[-1])


def test_write_with_a_missing_stage_exits_1_and_writes_nothing(tmp_path):
    ota, _ = first_cut(tmp_path)
    before = ota.read_bytes()
    run = namset("size", "mdac", "--spec", CASES / "tt.yaml", "--schematic", ota, "--stage", tmp_path / "none.sch",
                 "--write", tables=table_folder())
    assert run.returncode == 1
    assert run.stderr == f"namset: {tmp_path / 'none.sch'}: cannot be read: No such file or directory\n"
    assert ota.read_bytes() == before


# the API as the mission writes it

def test_api_line():
    environment = dict(os.environ, PYTHONPATH=str(ROOT), NAMSET_TABLES=str(table_folder()))
    run = subprocess.run([sys.executable, "-c", API], cwd=ROOT, env=environment, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr
    assert "\nss_hot " in run.stdout
    assert "\nmisses: " in run.stdout


# make's stamp

def test_tables_command_stamps_a_full_set_only(tmp_path, monkeypatch):
    source = table_folder()
    full, part = tmp_path / "full", tmp_path / "part"
    for folder in (full, part):
        folder.mkdir()
    for device in DEVICES:
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                name = table_name(device, corner, temperature)
                (full / name).symlink_to(source / name)
                if corner == "tt":
                    (part / name).symlink_to(source / name)
    (part / cli.STAMP).touch()

    # the sweep itself is not run; the links stand for the tables that it wrote
    monkeypatch.setattr(cli, "build", lambda *arguments, **options: [])
    for folder in (full, part):
        assert cli.main(["tables", "--out", str(folder)]) == 0
    assert (full / cli.STAMP).is_file()
    assert not (part / cli.STAMP).exists()

    for folder, rebuilt in ((full, False), (part, True)):
        run = subprocess.run(["make", "-n", "tables", f"NAMSET_TABLES={folder}"], cwd=ROOT, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
        assert run.returncode == 0, run.stderr
        assert ("-m namset tables" in run.stdout) == rebuilt
