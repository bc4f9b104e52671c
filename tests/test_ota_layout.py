from pathlib import Path

import pytest

from namset import netlist
import ota

CASES = Path(__file__).parent / "cases" / "netlist"


def test_missing_device_is_named():
    with pytest.raises(netlist.NetlistError, match=r"\bxm13\b"):
        ota.load(CASES / "missing_device.spice")


def test_extra_device_is_named():
    with pytest.raises(netlist.NetlistError, match="devices the layout does not place: xm24 xm25 xm26$"):
        ota.load(CASES / "extra_device.spice")


def test_odd_pair_cannot_be_interdigitated():
    with pytest.raises(netlist.NetlistError, match="even ng"):
        ota.plan(ota.load(CASES / "pair_odd.spice"))


def test_wrong_body():
    with pytest.raises(netlist.NetlistError, match="xm23 has its body on vdd"):
        ota.plan(ota.load(CASES / "body_wrong.spice"))


def test_wrong_model_for_row():
    with pytest.raises(netlist.NetlistError, match="xm20 is not a nmos device"):
        ota.plan(ota.load(CASES / "model_swapped.spice"))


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
