import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from namset import netlist  # noqa: E402
import ota  # noqa: E402

CASES = Path(__file__).parent / "cases" / "netlist"


def test_good_netlist():
    subcircuit = ota.load(CASES / "good.spice")
    assert subcircuit.ports == ["vdd", "vss", "ibias", "vinp", "vinn", "vout"]
    assert len(subcircuit.devices) == 23
    assert subcircuit.device("XM1") == netlist.Mosfet("xm1", "fa", "vinp", "tail", "vdd", "sg13_hv_pmos",
                                                      210000, 450, 20)
    assert subcircuit.device("xm2").w_nm == 210000
    assert subcircuit.device("xm3").w_nm == 120000 and subcircuit.device("xm3").l_nm == 1000
    assert subcircuit.device("xm4").source == "vss"
    assert (subcircuit.device("xm5").w_nm, subcircuit.device("xm5").ng) == (360000, 36)
    assert (subcircuit.device("xm6").w_nm, subcircuit.device("xm6").l_nm) == (120000, 450)
    assert subcircuit.device("xm7").finger_nm == 10000
    assert subcircuit.device("xm18").finger_nm == 4800
    assert subcircuit.device("xm14").gate == "fa"
    assert subcircuit.device("xm21").kind == "p"
    assert (subcircuit.device("xm23").kind, subcircuit.device("xm23").w_nm) == ("n", 800)


def test_missing_device_is_named():
    with pytest.raises(netlist.NetlistError, match=r"\bxm13\b"):
        ota.load(CASES / "missing_device.spice")


def test_extra_device_is_named():
    with pytest.raises(netlist.NetlistError, match="devices the layout does not place: xm24 xm25 xm26$"):
        ota.load(CASES / "extra_device.spice")


def test_missing_file():
    with pytest.raises(netlist.NetlistError, match="cannot read netlist"):
        ota.load(CASES / "no_such_netlist.spice")


def test_missing_subcircuit():
    with pytest.raises(netlist.NetlistError, match="no subcircuit nokit"):
        netlist.read_subcircuit(CASES / "good.spice", "nokit")


@pytest.mark.parametrize("case, message", [
    ("garbled_nodes.spice", "four nodes and a model"),
    ("garbled_value.spice", "cannot read the value"),
    ("no_ends.spice", "no .ends"),
    ("ng_fraction.spice", "not a positive whole number"),
])
def test_garbled_netlist(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        ota.load(CASES / case)


def test_multiplier_other_than_one():
    with pytest.raises(netlist.NetlistError, match="xm17 has m = 2"):
        ota.load(CASES / "multiplier.spice")


def test_finger_width_off_grid():
    with pytest.raises(netlist.NetlistError, match="xm6 has a finger width w/ng = 10.005 um"):
        ota.load(CASES / "finger_off_grid.spice")


def test_finger_width_on_grid():
    assert ota.load(CASES / "finger_on_grid.spice").device("xm6").finger_nm == 10010


def test_odd_pair_cannot_be_interdigitated():
    with pytest.raises(netlist.NetlistError, match="even ng"):
        ota.plan(ota.load(CASES / "pair_odd.spice"))


def test_wrong_body():
    with pytest.raises(netlist.NetlistError, match="xm23 has its body on vdd"):
        ota.plan(ota.load(CASES / "body_wrong.spice"))


def test_wrong_model_for_row():
    with pytest.raises(netlist.NetlistError, match="xm20 is not a nmos device"):
        ota.plan(ota.load(CASES / "model_swapped.spice"))


def test_values():
    assert netlist.parse_value("210u") == pytest.approx(210e-6)
    assert netlist.parse_value("0.45U") == pytest.approx(0.45e-6)
    assert netlist.parse_value("1meg") == pytest.approx(1e6)
    assert netlist.parse_value("2m") == pytest.approx(2e-3)
    assert netlist.parse_value("'4.8e-6'") == pytest.approx(4.8e-6)
    with pytest.raises(netlist.NetlistError):
        netlist.parse_value("{wp}")


@pytest.mark.parametrize("ng", [20, 18, 12, 2])
def test_pair_is_common_centroid(ng):
    fingers, sequence = ota.pair_order(ng)
    assert sequence.count("A") * fingers == ng and sequence.count("B") * fingers == ng
    centre_a = sum(index for index, letter in enumerate(sequence) if letter == "A")
    centre_b = sum(index for index, letter in enumerate(sequence) if letter == "B")
    assert centre_a == centre_b


def test_split():
    assert ota.split(40, 4) == [10, 10, 10, 10]
    assert ota.split(10, 4) == [3, 2, 2, 3]
    assert ota.split(5, 2) == [3, 2]
    with pytest.raises(netlist.NetlistError):
        ota.split(3, 4)


def test_plan_follows_the_netlist():
    subcircuit = ota.load(CASES / "good.spice")
    placed = {}
    for row in ota.plan(subcircuit):
        for device, ng, *_ in row.members:
            placed[device.name] = placed.get(device.name, 0) + ng
            assert device.finger_nm == subcircuit.devices.get(device.name, device).finger_nm
    assert placed.pop("dummy") == 2
    assert placed == {name: device.ng for name, device in subcircuit.devices.items()}


def test_pair_dummies_are_shorted_to_the_well():
    pair = next(row for row in ota.plan(ota.load(CASES / "good.spice")) if row.name == "pair")
    dummies = [device for device, *_ in pair.members if device.name == "dummy"]
    assert [pair.members[0][0], pair.members[-1][0]] == dummies
    assert {net for device in dummies for net in (device.drain, device.gate, device.source, device.body)} == {"vdd"}


def test_booster_pair_is_interleaved():
    rows = ota.plan(ota.load(CASES / "good.spice"))
    row = next(row for row in rows if any(device.name == "xm13" for device, *_ in row.members))
    names = [name for _, _, name, *_ in row.members]
    first = names.index("xm13_0")
    assert names[first:first + 4] == ["xm13_0", "xm14_0", "xm14_1", "xm13_1"]
    assert [name for name in names if name.startswith(("xm13", "xm14"))] == names[first:first + 4]
    # as many units on either side
    assert first == len(names) - (first + 4)
