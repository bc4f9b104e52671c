from pathlib import Path

import pytest

from namset import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def test_good_netlist():
    subcircuit = netlist.read_subcircuit(CASES / "good.spice", "ota")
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


def test_missing_file():
    with pytest.raises(netlist.NetlistError, match="cannot read netlist"):
        netlist.read_subcircuit(CASES / "no_such_netlist.spice", "ota")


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
        netlist.read_subcircuit(CASES / case, "ota")


def test_multiplier_other_than_one():
    with pytest.raises(netlist.NetlistError, match="xm17 has m = 2"):
        netlist.read_subcircuit(CASES / "multiplier.spice", "ota")


def test_finger_width_off_grid():
    with pytest.raises(netlist.NetlistError, match="xm6 has a finger width w/ng = 10.005 um"):
        netlist.read_subcircuit(CASES / "finger_off_grid.spice", "ota")


def test_finger_width_on_grid():
    assert netlist.read_subcircuit(CASES / "finger_on_grid.spice", "ota").device("xm6").finger_nm == 10010


def test_values():
    assert netlist.parse_value("210u") == pytest.approx(210e-6)
    assert netlist.parse_value("0.45U") == pytest.approx(0.45e-6)
    assert netlist.parse_value("1meg") == pytest.approx(1e6)
    assert netlist.parse_value("2m") == pytest.approx(2e-3)
    assert netlist.parse_value("'4.8e-6'") == pytest.approx(4.8e-6)
    with pytest.raises(netlist.NetlistError):
        netlist.parse_value("{wp}")
