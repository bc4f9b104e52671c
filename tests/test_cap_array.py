import json
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import cap_array
import check_array
from cases.cap_array import arrays
from conftest import klayout_paths, script_environment
from namset.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_array.py"
CASES = ROOT / "tests" / "cases" / "cap_array"
FAULTS = ROOT / "tests" / "faults"

PASS = "check_array: PASS: mdac_caps: "


def run_check(gds, netlist):
    return subprocess.run([sys.executable, str(CHECK), str(gds), str(netlist)], env=script_environment(),
                          capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def passes(gds, netlist):
    run = run_check(gds, netlist)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    lines = run.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith(PASS)
    return lines[0]


def fails(gds, netlist, message):
    run = run_check(gds, netlist)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "PASS" not in run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check_array: FAIL: ") and message in lines[0], run.stderr
    return lines[0]


@pytest.fixture
def netlist(tmp_path):
    return arrays.netlist(tmp_path / "mdac.spice")


# plan

def test_plan_of_the_stage():
    assert cap_array.plan(18, 6) == arrays.ORDER


@pytest.mark.parametrize("cs, cf, rows, columns", [(18, 6, 4, 6), (14, 2, 4, 4), (20, 4, 4, 6), (7, 2, 3, 3),
                                                   (8, 1, 3, 3), (11, 4, 3, 5)])
def test_plan_is_point_symmetric_in_a_ring(cs, cf, rows, columns):
    order = cap_array.plan(cs, cf, rows, columns)
    assert len(order) == rows + 2 and {len(line) for line in order} == {columns + 2}
    letters = "".join(order)
    assert (letters.count("S"), letters.count("F"), letters.count("D")) == (cs, cf, 2 * (rows + columns) + 4)
    assert set(order[0] + order[-1] + "".join(line[0] + line[-1] for line in order)) == {"D"}
    for row, line in enumerate(order):
        for column, letter in enumerate(line):
            assert order[rows + 1 - row][columns + 1 - column] == letter

    def centroid(letter):
        places = [(row, column) for row, line in enumerate(order) for column, found in enumerate(line)
                  if found == letter]
        return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places)
    assert centroid("S") == centroid("F")


def test_plan_puts_cf_in_the_inner_rows_on_every_column():
    core = [line[1:-1] for line in cap_array.plan(18, 6)[1:-1]]
    assert "F" not in core[0] + core[-1]
    assert all("F" in core[1][column] + core[2][column] for column in range(6))


@pytest.mark.parametrize("cs, cf, rows, columns, message", [
    (17, 6, 4, 6, "do not fill a core of 4 x 6"),
    (19, 5, 4, 6, "5 Cf units cannot lie point-symmetric"),
    (24, 0, 4, 6, "do not fill"),
])
def test_plan_refuses(cs, cf, rows, columns, message):
    with pytest.raises(cap_array.ArrayError, match=message):
        cap_array.plan(cs, cf, rows, columns)


# netlist

def test_load_the_schematic(mdac_netlist):
    assert cap_array.load(mdac_netlist) == (5950, 5950, 18, 6)


def write(tmp_path, lines):
    path = tmp_path / "case.spice"
    path.write_text(".subckt mdac vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


CS = "XCs1 sum ns cap_cmim w=6u l=6u m=1"
CF = "XCf1 sum nf cap_cmim w=6u l=6u m=1"


@pytest.mark.parametrize("lines, message", [
    ([CS, "XCs2 sum ns cap_cmim w=6u l=6.01u m=1", CF], "xcs2 is 6 x 6.01 um but xcs1 is 6 x 6 um"),
    (["XCs2 sum ns cap_cmim w=6.01u l=6u m=1", CS, CF], "xcs1 is 6 x 6 um but xcs2 is 6.01 x 6 um"),
    (["XM1 sum vss vss vss sg13_hv_nmos w=1u l=1u"], "has no cap_cmim units on sum"),
    ([CS], "has no unit from sum to nf"),
    ([CS, "XCf1 sum nf cap_cmim w=6u l=6u m=2"], "xcf1 has m = 2"),
    ([CS, "XCf1 nf sum cap_cmim w=6u l=6u m=1"], "xcf1 joins nf and sum"),
    ([CS, "XCf1 sum nf cap_cmim l=6u m=1"], "xcf1 has no w"),
])
def test_load_refuses(tmp_path, lines, message):
    with pytest.raises(NetlistError, match=message):
        cap_array.load(write(tmp_path, lines))


def test_load_skips_a_decoupling_capacitor(tmp_path):
    assert cap_array.load(write(tmp_path, [CS, CF, "XC1 vbn vss cap_cmim w=20u l=20u m=4"])) == (6000, 6000, 1, 1)


def test_load_without_the_stage(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt ota vss\n.ends\n")
    with pytest.raises(NetlistError, match="has no subcircuit mdac"):
        cap_array.load(path)
    with pytest.raises(NetlistError, match="cannot read netlist"):
        cap_array.load(tmp_path / "absent.spice")


# the check on drawn cases

def test_synthetic_array_passes(tmp_path, netlist):
    line = passes(arrays.draw(tmp_path / "clean.gds"), netlist)
    assert line == (PASS + "18 Cs units (sum to ns), 6 Cf units (sum to nf), unit 6.000 x 6.000 um, centroid "
                    "difference 0.000 um (at most 0.1 um), 24 dummies tied to vss")


# one Cf unit moved by 6 x 101 nm moves the Cf centroid by 101 nm
def test_centroids_just_apart(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "apart.gds", shift={(2, 1): (606, 0)}), netlist,
          "the centroids of Cs and Cf are 0.101 um apart (at most 0.1 um)")


def test_centroids_just_together(tmp_path, netlist):
    assert "centroid difference 0.099 um" in passes(arrays.draw(tmp_path / "close.gds", shift={(2, 1): (594, 0)}),
                                                     netlist)


@pytest.mark.parametrize("offset", [(360, 480), (480, 360)])
def test_centroids_at_the_limit_in_both_directions(tmp_path, netlist, offset):
    assert "centroid difference 0.100 um" in passes(arrays.draw(tmp_path / "limit.gds", shift={(3, 2): offset}),
                                                     netlist)


@pytest.mark.parametrize("offset", [(366, 486), (486, 366)])
def test_centroids_past_the_limit_in_both_directions(tmp_path, netlist, offset):
    fails(arrays.draw(tmp_path / "past.gds", shift={(3, 2): offset}), netlist, "are 0.101 um apart")


def test_dummy_missing(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "gap.gds", drop=[(5, 3)]), netlist,
          "the dummy position at (33.000, 3.000) um of the ring is empty")


def test_dummy_column_missing(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "open.gds", drop=[(row, 7) for row in range(6)]), netlist,
          "no dummy column on the right of the core")


def test_dummy_top_plate_floating(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "float.gds", floating=[(0, 4)]), netlist,
          "the dummy at (43.000, 53.000) um is not tied to vss on both plates: top plate on no named net, "
          "bottom plate on vss")


def test_cs_unit_open(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "cs_open.gds", floating=[(1, 1)]), netlist,
          "17 Cs units (sum to ns) and 6 Cf units (sum to nf), the netlist has 18 and 6; 1 unit on other nets, "
          "the first at (13.000, 43.000) um with its top plate on no named net, bottom plate on ns")


def test_netlist_with_more_cs(tmp_path):
    fails(arrays.draw(tmp_path / "clean.gds"), arrays.netlist(tmp_path / "more.spice", cs=19),
          "18 Cs units (sum to ns) and 6 Cf units (sum to nf), the netlist has 19 and 6")


def test_unit_larger(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "large.gds", grow={(1, 3): (10, 0)}), netlist,
          "1 of 48 MIM units differ in size from the netlist's unit of 6.000 x 6.000 um; the worst, at "
          "(33.005, 43.000) um, is 6.010 x 6.000 um")


@pytest.mark.parametrize("first, second, worst", [((10, 0), (0, 30), "(53.000, 23.015) um, is 6.000 x 6.030 um"),
                                                  ((0, 30), (10, 0), "(33.000, 43.015) um, is 6.000 x 6.030 um")])
def test_worst_unit_in_both_orders(tmp_path, netlist, first, second, worst):
    fails(arrays.draw(tmp_path / "two.gds", grow={(1, 3): first, (3, 5): second}), netlist,
          f"2 of 48 MIM units differ in size from the netlist's unit of 6.000 x 6.000 um; the worst, at {worst}")


def test_netlist_unit_smaller(tmp_path):
    fails(arrays.draw(tmp_path / "clean.gds"), arrays.netlist(tmp_path / "small.spice", size="5.99u"),
          "48 of 48 MIM units differ in size from the netlist's unit of 5.990 x 5.990 um")


def test_net_in_pieces(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "split.gds", split_ns=True), netlist,
          "the plates on ns lie on 2 separate nets of that name")


def test_missing_gds(tmp_path, netlist):
    fails(tmp_path / "absent.gds", netlist, "absent.gds: no such file")


def test_garbled_gds(tmp_path, netlist):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    fails(gds, netlist, "garbled.gds: not a GDS file")


def test_truncated_gds(tmp_path, netlist):
    whole = arrays.draw(tmp_path / "whole.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[:len(whole) // 2])
    fails(gds, netlist, "truncated.gds: unreadable GDS")


def test_gds_without_the_array(tmp_path, netlist):
    fails(arrays.draw(tmp_path / "other.gds", cell_name="caps"), netlist, "other.gds: no cell mdac_caps")


def test_missing_netlist(tmp_path):
    fails(arrays.draw(tmp_path / "clean.gds"), tmp_path / "absent.spice", "cannot read netlist")


def test_no_argument():
    run = subprocess.run([sys.executable, str(CHECK)], env=script_environment(), capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 2 and "usage" in run.stderr


# the generator on the schematic's netlist, with and without the fault patches
@pytest.fixture(scope="module")
def environment(klayout_environment):
    return klayout_environment


def copy_generator(tree):
    (tree / "layout").mkdir(parents=True)
    for source in (ROOT / "layout").glob("*.py"):
        shutil.copy(source, tree / "layout")
    (tree / "namset").mkdir()
    for name in ("__init__.py", "netlist.py"):
        shutil.copy(ROOT / "namset" / name, tree / "namset")
    return tree


def generate(tree, environment, netlist):
    gds = tree / "mdac_caps.gds"
    command = ["klayout", "-zz", "-rd", f"netlist={netlist}", "-rd", f"gds={gds}", "-r",
               str(tree / "layout" / "cap_array.py")]
    run = subprocess.run(command, cwd=tree, env=dict(environment, KLAYOUT_PYTHONPATH=klayout_paths(tree)),
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    return gds, run.stdout


@pytest.fixture(scope="module")
def generated(environment, mdac_netlist, tmp_path_factory):
    return generate(copy_generator(tmp_path_factory.mktemp("array")), environment, mdac_netlist)


def test_generated_array_passes(generated, mdac_netlist):
    gds, printed = generated
    assert printed.splitlines()[-1].startswith("mdac_caps: 68.06 x 48.12 um, 8 x 6 units of 5.95 x 5.95 um at a pitch "
                                               "of 7.75 and 9.97 um across and 7.75 um down")
    assert passes(gds, mdac_netlist) == (
        PASS + "18 Cs units (sum to ns), 6 Cf units (sum to nf), unit 5.950 x 5.950 um, centroid difference 0.000 um "
        "(at most 0.1 um), 24 dummies tied to vss")


def test_generated_array_follows_the_plan(generated):
    gds, _ = generated
    layout = check_array.read(gds)
    l2n, units = check_array.extract(layout)
    kinds = {}
    for unit in units:
        kinds[(unit.y2, unit.x2)] = unit.kind or "?"
    rows = sorted({y for y, _ in kinds}, reverse=True)
    columns = sorted({x for _, x in kinds})
    drawn = ["".join(kinds[(y, x)] for x in columns) for y in rows]
    assert drawn == cap_array.plan(18, 6)


@pytest.mark.parametrize("fault, message", [
    ("cf_large", "6 of 48 MIM units differ in size from the netlist's unit of 5.950 x 5.950 um; the worst, at "
                 "(21.295, 19.075) um, is 6.650 x 6.650 um"),
    ("cs_open", "17 Cs units (sum to ns) and 6 Cf units (sum to nf), the netlist has 18 and 6; 1 unit on other nets"),
])
def test_fault_patch(environment, mdac_netlist, tmp_path, fault, message):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("deliberate test bug")
    tree = copy_generator(tmp_path)
    run = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0 and not re.search(r"fuzz|offset", run.stdout), run.stdout + run.stderr
    gds, _ = generate(tree, environment, mdac_netlist)
    fails(gds, mdac_netlist, message)


# a port at a corner touches two sides
def sides_of(box, outline):
    left, bottom, right, top = outline
    return {side for side, touches in (("left", box[0] == left), ("right", box[2] == right),
                                       ("bottom", box[1] == bottom), ("top", box[3] == top)) if touches}


def test_ports_lie_on_the_outline_over_their_nets(environment, tmp_path):
    command = ["klayout", "-zz", "-rd", f"out={tmp_path}", "-r", str(CASES / "ports.py")]
    run = subprocess.run(command, env=dict(environment, KLAYOUT_PYTHONPATH=klayout_paths(ROOT)), capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    cases = json.loads((tmp_path / "ports.json").read_text())
    assert len(cases) == 5
    for case in cases:
        assert case["outline"][:2] == [0, 0]
        ports = case["ports"]
        assert {net: [layer for layer, _ in places] for net, places in ports.items()} == {
            "sum": ["TopMetal1"], "ns": ["Metal4"], "nf": ["Metal4"], "vss": ["Metal5"] * 3}
        assert case["sum_side"] in sides_of(ports["sum"][0][1], case["outline"])
        assert sides_of(ports["nf"][0][1], case["outline"]) == {case["nf_side"]}
        assert sides_of(ports["ns"][0][1], case["outline"]) == {case["nf_side"]}
        assert [sides_of(box, case["outline"]) for _, box in ports["vss"]] == [{"left"}, {"right"}, {case["nf_side"]}]
        l2n, _ = check_array.extract(check_array.read(case["gds"]))
        layers = {name: l2n.layer_by_name(name) for name in ("TopMetal1", "Metal5", "Metal4")}
        for net, places in ports.items():
            for layer, box in places:
                found = l2n.probe_net(layers[layer], check_array.db.Point((box[0] + box[2]) // 2,
                                                                          (box[1] + box[3]) // 2))
                assert found is not None and found.name == net, (case["sum_side"], net, layer, box)
