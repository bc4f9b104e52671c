import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.guard_ring import rings
from conftest import klayout_paths, script_environment

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "layout" / "check_guard_ring.py"
PATCH = ROOT / "tests" / "faults" / "guard_ring.patch"


def run_rule(gds):
    return subprocess.run([sys.executable, str(RULE), str(gds)], env=script_environment(), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def passes(gds):
    run = run_rule(gds)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    lines = run.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check_guard_ring: PASS: ota_pair: guard ring ")
    return lines[0]


def fails(gds, message):
    run = run_rule(gds)
    assert run.returncode != 0
    assert "PASS" not in run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and message in lines[0], run.stderr
    return lines[0]


def test_clean_ring(tmp_path):
    line = passes(rings.clean(tmp_path / "clean.gds"))
    assert "11.00 x 9.00 um" in line
    assert "contacts per side: bottom 32, top 32, left 20, right 20" in line


def test_ring_missing(tmp_path):
    fails(rings.no_ring(tmp_path / "no_ring.gds"), "ota_pair: guard ring missing")


def test_ring_open_by_one_grid_step(tmp_path):
    fails(rings.open_by_one_step(tmp_path / "open.gds"), "ota_pair: guard ring broken: the tap active is not closed")


def test_gate_outside_the_ring(tmp_path):
    fails(rings.gate_outside(tmp_path / "outside.gds"), "ota_pair: guard ring does not enclose every gate")


def test_no_gates(tmp_path):
    fails(rings.no_gates(tmp_path / "no_gates.gds"), "ota_pair: no gates")


def test_p_tap_ring(tmp_path):
    fails(rings.p_tap(tmp_path / "p_tap.gds"), "ota_pair: guard ring is not an n-tap: its active is under pSD")


def test_ring_outside_nwell(tmp_path):
    fails(rings.outside_nwell(tmp_path / "no_well.gds"),
          "ota_pair: guard ring is not an n-tap: its active is not inside NWell")


def test_outer_p_tap_ring_is_allowed(tmp_path):
    passes(rings.nested(tmp_path / "nested.gds", "n", "p"))


def test_inner_p_tap_ring_is_judged(tmp_path):
    fails(rings.nested(tmp_path / "nested.gds", "p", "n"), "ota_pair: guard ring is not an n-tap")


@pytest.mark.parametrize("side", rings.SIDES)
def test_side_without_contacts(side, tmp_path):
    fails(rings.uncontacted_side(tmp_path / "bare.gds", side), f"ota_pair: guard ring {side} side has no contacts")


def test_contacts_without_metal(tmp_path):
    fails(rings.unstrapped_side(tmp_path / "unstrapped.gds", "top"), "ota_pair: guard ring top side has no contacts")


@pytest.mark.parametrize("runs", [{2: 1005, 9: 600}, {2: 600, 9: 1005}])
def test_run_just_past_the_limit(runs, tmp_path):
    fails(rings.long_runs(tmp_path / "long.gds", runs),
          "ota_pair: guard ring left side has a run of 1.005 um without contacts (at most 1 um)")


@pytest.mark.parametrize("runs", [{2: 1000, 9: 600}, {2: 600, 9: 1000}])
def test_run_at_the_limit(runs, tmp_path):
    passes(rings.long_runs(tmp_path / "long.gds", runs))


def test_missing_gds(tmp_path):
    fails(tmp_path / "absent.gds", "absent.gds: no such file")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("ota_pair guard ring\nActiv 1/0 box 0 0 1000 1000\n")
    fails(gds, "garbled.gds: not a GDS file")


def test_truncated_gds(tmp_path):
    whole = rings.clean(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    fails(gds, "truncated.gds: unreadable GDS")


def test_gds_without_the_pair(tmp_path):
    fails(rings.without_pair(tmp_path / "other.gds"), "other.gds: no cell ota_pair")


def test_no_argument():
    run = subprocess.run([sys.executable, str(RULE)], env=script_environment(), capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode != 0 and "usage" in run.stderr


# the real generator, on the schematic's netlist, with and without the fault patch
@pytest.fixture(scope="module")
def generator_inputs(klayout_environment, ota_netlist):
    return klayout_environment, ota_netlist


def generate(tree, environment, netlist):
    gds = tree / "ota.gds"
    command = ["klayout", "-zz", "-rd", f"netlist={netlist}", "-rd", f"gds={gds}", "-r",
               str(tree / "layout" / "ota.py")]
    run = subprocess.run(command, cwd=tree, env=dict(environment, KLAYOUT_PYTHONPATH=klayout_paths(tree)),
                         capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    return gds


def copy_generator(tree):
    (tree / "layout").mkdir()
    for source in (ROOT / "layout").glob("*.py"):
        shutil.copy(source, tree / "layout")
    # the generator reads the netlist with the namset package's reader
    (tree / "namset").mkdir()
    for name in ("__init__.py", "netlist.py"):
        shutil.copy(ROOT / "namset" / name, tree / "namset")
    return tree


def test_generated_ring_passes(generator_inputs, tmp_path):
    line = passes(generate(copy_generator(tmp_path), *generator_inputs))
    assert "closed n-tap" in line


def test_fault_patch_deletes_the_ring(generator_inputs, tmp_path):
    assert PATCH.read_text().startswith("deliberate test bug")
    tree = copy_generator(tmp_path)
    run = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    fails(generate(tree, *generator_inputs), "ota_pair: guard ring missing")
