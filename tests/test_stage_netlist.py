import subprocess
import sys

import pytest

from conftest import ROOT, script_environment
from namset import netlist as reader
import stage_netlist

CASES = ROOT / "tests" / "cases" / "stage"
SCRIPT = ROOT / "benches" / "stage_netlist.py"
HIERARCHICAL = (CASES / "hierarchical.spice").read_text()


def copy_of(case, level=0.9, probe=True, schematic=HIERARCHICAL):
    return stage_netlist.stage_copy((CASES / case).read_text(), level, probe, schematic)


# the servo, the probe and the charge meter are ideal bench elements, which the cell reader refuses
ADDED = ("lservo ", "vservo ", "vtian ", "itian ", "vtianb ", "itianb ", "vcharge ", "fcharge ", "rcharge ")


def flat(text):
    cell = "\n".join(line for line in text.splitlines() if not line.startswith(ADDED))
    return reader.read_circuits(cell)["mdac"]


def test_schematic_netlist_from_xschem(mdac_netlist):
    text = mdac_netlist.read_text()
    copy, moved = stage_netlist.stage_copy(text, 0.3, True, text)
    assert moved[0] == 1
    assert moved[1] == pytest.approx(moved[2]) and moved[1] > 0
    stage = flat(copy)
    assert [element.name for element in stage.elements if element.nodes[1:2] == ["sum_gates"]] == ["xm2_xota"]
    assert not any(reader.is_mos(element) and element.nodes[1] == "sum" for element in stage.elements)


def test_hierarchical_netlist_is_flattened():
    copy, moved = copy_of("hierarchical.spice")
    assert moved == (1, pytest.approx(222.64), pytest.approx(222.64))
    stage = flat(copy)
    names = {element.name: element for element in stage.elements}
    assert names["xm2_xota"].nodes == ["xota_fb", "sum_gates", "xota_tail", "vdd"]
    assert names["xm1_xota"].nodes == ["xota_fa", "vcm", "xota_tail", "vdd"]
    assert names["xm7_xota"].nodes == ["vout", "xota_vboost", "xota_fb", "vss"]
    assert "xota" not in names


def test_extracted_fingers_moved_in_either_orientation():
    copy, moved = copy_of("extracted.spice")
    assert moved == (22, pytest.approx(222.64), pytest.approx(222.64))
    stage = flat(copy)
    on_gates = [element for element in stage.elements if "sum_gates" in element.nodes]
    assert len(on_gates) == 22
    assert {tuple(sorted((element.nodes[0], element.nodes[2]))) for element in on_gates} == {
        ("xota_fb", "xota_tail")}
    # the parasitics and the switch stay on sum
    assert [element.name for element in stage.elements if element.kind == "c" and "sum" in element.nodes] == [
        "cw0", "cw1", "cw3"]
    assert any(element.nodes[0] == "sum" and element.nodes[1] == "p1e" for element in stage.elements)


def test_servo_and_probe():
    copy, _ = copy_of("extracted.spice", level=0.3)
    assert copy.count("lservo vout servo 1e12\n") == 1
    assert copy.count("vservo servo sum dc -0.6\n") == 1
    assert copy.count("vtian sum sum_gates dc 0 ac 0\n") == 1
    assert copy.count("itian 0 sum dc 0 ac 0\n") == 1


def test_servo_alone_moves_no_gate():
    copy, moved = copy_of("extracted.spice", level=1.5, probe=False)
    assert moved is None
    assert "sum_gates" not in copy and "vservo servo sum dc 0.6\n" in copy
    assert len(stage_netlist.gates_on_sum(flat(copy))) == 22


def test_plain_copy_without_servo_or_probe():
    copy, _ = copy_of("extracted.spice", level=None, probe=False)
    assert "servo" not in copy and "tian" not in copy


@pytest.mark.parametrize("case, names, boost", [("hierarchical.spice", ["xm7_xota"], "xota_vboost"),
                                                ("extracted.spice", ["x44", "x45"], "xota_vboost")])
def test_booster_probe_at_the_output_cascode(case, names, boost):
    copy, _ = stage_netlist.stage_copy((CASES / case).read_text(), 0.9, True, HIERARCHICAL, booster=True)
    stage = flat(copy)
    assert [element.name for element in stage.elements if element.nodes[1] == "boost_gates"] == names
    # the reset switch on vout has an inner gate too, but nothing senses its source
    assert not any(element.nodes[1] == boost for element in stage.elements if element.name in names)
    assert copy.count(f"vtianb {boost} boost_gates dc 0 ac 0\n") == 1
    assert copy.count(f"itianb 0 {boost} dc 0 ac 0\n") == 1
    assert copy.count("vtian sum sum_gates dc 0 ac 0\n") == 1


@pytest.mark.parametrize("change, message", [
    (("XM13 vboost fb btail", "XM13 vboost fa btail"), r"0 gate nets of boosted cascodes on vout \(none\)"),
    (("XM13 vboost fb btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1",
      "XM13 vboost fb btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1\nXM99 vout other fb vss sg13_hv_nmos w=1u l=1u\n"
      "XM98 other fb btail vdd sg13_hv_pmos w=1u l=1u"), "2 gate nets of boosted cascodes on vout"),
    (("XMfb nf p2 vout", "XMfb boost_gates p2 vout"), "already has a net boost_gates"),
])
def test_booster_probe_refuses(change, message):
    text = HIERARCHICAL.replace(*change)
    assert text != HIERARCHICAL
    with pytest.raises(stage_netlist.StageError, match=message):
        stage_netlist.stage_copy(text, 0.9, True, HIERARCHICAL, booster=True)


@pytest.mark.parametrize("case, names", [("hierarchical.spice", ["xmsum"]), ("extracted.spice", ["x46"])])
def test_charge_meter_takes_every_switch_off_sum(case, names):
    copy, moved = stage_netlist.stage_copy((CASES / case).read_text(), charge=True)
    assert moved[0] == len(names)
    stage = flat(copy)
    switched = [element.name for element in stage.elements if "sum_switch" in element.nodes]
    assert switched == names
    # only capacitors and gates are left on sum
    assert not any(reader.is_mos(element) and "sum" in element.nodes[0::2] for element in stage.elements)
    assert "vcharge sum_switch sum dc 0\nfcharge 0 charge vcharge 1\nccharge charge 0 1u\n" in copy
    assert "rcharge charge 0 1e6 noisy=0\n" in copy


@pytest.mark.parametrize("change, message", [
    (("XMsum sum p1e vcm", "XMsum vcm p1e vcm"), "no switch of subcircuit mdac has its drain or source on sum"),
    (("XMsum sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1", "rsum sum vcm 1k"), "rsum conducts from sum"),
    (("XMsum sum p1e vcm vss", "XMsum sum p1e vcm sum"), "xmsum has its bulk on sum"),
    (("XCs1 sum ns", "XCs1 sum charge"), "already has a net charge"),
])
def test_charge_meter_refuses(change, message):
    text = HIERARCHICAL.replace(*change)
    assert text != HIERARCHICAL
    with pytest.raises(stage_netlist.StageError, match=message):
        stage_netlist.stage_copy(text, charge=True)


@pytest.mark.parametrize("case, message", [
    ("one_short.spice", r"moved 21 gates of 212\.5 um .* 222\.6 um wide"),
    ("no_sum.spice", "has no net sum"),
    ("garbled.spice", "line 10"),
])
def test_broken_netlist_fails(case, message):
    with pytest.raises(stage_netlist.StageError, match=message):
        copy_of(case)


@pytest.mark.parametrize("share, passes", [(0.0011, False), (-0.0011, False), (0.0009, True), (-0.0009, True)])
def test_width_just_past_the_tolerance(share, passes):
    text = (CASES / "extracted.spice").read_text()
    finger = 10.12 + share * 222.64
    text = text.replace("w=10.12u l=0.45u pre_layout=0\nX1 ", f"w={finger:.6f}u l=0.45u pre_layout=0\nX1 ", 1)
    if passes:
        stage_netlist.stage_copy(text, 0.9, True, HIERARCHICAL)
    else:
        with pytest.raises(stage_netlist.StageError, match="moved 22 gates"):
            stage_netlist.stage_copy(text, 0.9, True, HIERARCHICAL)


def test_probe_needs_the_schematic():
    with pytest.raises(stage_netlist.StageError, match="needs the schematic"):
        copy_of("extracted.spice", schematic=None)


def test_schematic_without_sum_fails():
    with pytest.raises(stage_netlist.StageError, match="no net sum"):
        copy_of("extracted.spice", schematic=(CASES / "no_sum.spice").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit mdac"),
    (".subckt mdac vdd vss\nXM1 a sum b vdd sg13_hv_pmos w=1u l=1u\n", "has no .ends"),
    (".subckt mdac vdd vss\nXM1 a sum b vdd nokit_pmos w=1u l=1u\n.ends\n", "neither in the netlist nor a kit"),
    (".subckt mdac vdd vss\nXM1 a sum b sg13_hv_pmos w=1u l=1u\n.ends\n", "needs 4 nodes"),
    (".subckt mdac vdd vss\nC1 sum vss big\n.ends\n", "cannot read the value"),
    (".subckt mdac vdd vss\nV1 sum vss 1\n.ends\n", "not an element of a cell netlist"),
    (".subckt mdac vdd vss\nXM1 a sum b vdd sg13_hv_pmos w=1u l=1u\n.ends\nXtop a b mdac\n", "outside every"),
])
def test_garbled_netlists(text, message):
    with pytest.raises(stage_netlist.StageError, match=message):
        stage_netlist.stage_copy(text)


def test_command_line(tmp_path):
    out = tmp_path / "copy.spice"
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "extracted.spice"), str(out), "--level", "0.9",
                           "--probe", "--schematic", str(CASES / "hierarchical.spice")],
                          env=script_environment(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert good.returncode == 0, good.stderr
    assert "moved 22 gates of 222.6400 um" in good.stdout and out.is_file()

    for case in ("one_short.spice", "no_sum.spice", "garbled.spice", "missing.spice"):
        out.unlink(missing_ok=True)
        bad = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(out), "--level", "0.9",
                              "--probe", "--schematic", str(CASES / "hierarchical.spice")],
                             env=script_environment(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert bad.returncode == 1 and bad.stderr.startswith("stage_netlist: "), (case, bad.stderr)
        assert not out.exists()


def test_start_sets_the_inner_nodes_and_leaves_the_tied_ones_free():
    nodes = stage_netlist.start_nodes(stage_netlist.flat_stage(HIERARCHICAL))
    assert "xdut.xota_fb" in nodes and "xdut.ns" in nodes and nodes[-2:] == ["ibias", "vout"]
    # sum is tied to vout through the servo, so setting both would fight
    assert not {"xdut.sum", "xdut.sum_gates", "xdut.servo", "xdut.vdd", "vdd"} & set(nodes)


START_ROWS = " time v(a) v(b)\n 9.0e-07 0.5 1.25\n 1.0e-06 0.5002 1.2497\n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" time v(a) v(b)\n 1.0e-06 0.5 1.25\n", "1 rows of 3 columns"),
    (" time v(a)\n 9.0e-07 0.5\n 1.0e-06 0.5\n", "2 rows of 2 columns"),
    (" time v(a) v(b)\n 9.0e-07 0.5 1.25\n 1.0e-06 0.5 x\n", "cannot read"),
    (" time v(a) v(b)\n 9.0e-07 0.5 1.25\n 1.0e-06 0.5 nan\n", "not the time and 2 finite"),
])
def test_missing_or_garbled_start_fails(text, message, tmp_path):
    data = tmp_path / "start.txt"
    if text is not None:
        data.write_text(text)
    with pytest.raises(stage_netlist.StageError, match=message):
        stage_netlist.node_sets(data, ["xdut.a", "xdut.b"])


def test_start_takes_the_last_row_and_its_drift(tmp_path):
    data = tmp_path / "start.txt"
    data.write_text(START_ROWS)
    lines, drift = stage_netlist.node_sets(data, ["xdut.a", "vout"])
    assert lines == ".nodeset v(xdut.a)=0.5002\n.nodeset v(vout)=1.2497\n"
    assert drift == pytest.approx(3e-4)


def test_start_refuses_a_copy_with_two_servos(tmp_path):
    copy = f"{stage_netlist.SERVO}\n{stage_netlist.SERVO}\n"
    with pytest.raises(stage_netlist.StageError, match="2 servos"):
        stage_netlist.start("header.spice", "", copy, [], tmp_path, "start", "test")
