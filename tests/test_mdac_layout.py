from pathlib import Path

import pytest

from namset import netlist
import mdac

STAGE = Path(__file__).parent / "cases" / "mdac_layout" / "stage.spice"


def variant(tmp_path, old, new):
    text = STAGE.read_text()
    assert old in text
    path = tmp_path / "stage.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_stage_loads():
    stage = mdac.load(STAGE)
    assert stage.ports == ["vdd", "vss", "vin", "vdac", "vcm", "ibias", "p1", "p1e", "p2", "vout"]
    assert stage.ota == {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "vinp": "vcm", "vinn": "sum", "vout": "vout"}
    assert sorted(stage.switches) == sorted(mdac.SWITCHES)
    assert stage.switches["xmsum"] == netlist.Mosfet("xmsum", "sum", "p1e", "vcm", "vss", "sg13_hv_nmos", 2000, 450, 1)
    assert stage.switches["xminvp"].kind == "p" and stage.switches["xminvp"].w_nm == 4000


def test_missing_switch_is_named(tmp_path):
    path = variant(tmp_path, "XMrst vout p2b vcm vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1\n", "")
    with pytest.raises(netlist.NetlistError, match="lacks devices the layout needs: xmrst$"):
        mdac.load(path)


def test_extra_device_is_named(tmp_path):
    path = variant(tmp_path, "XMinvn ", "XMextra vout p2 vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1\nXMinvn ")
    with pytest.raises(netlist.NetlistError, match="devices the layout does not place: xmextra$"):
        mdac.load(path)


def test_second_ota_is_refused(tmp_path):
    path = variant(tmp_path, "xota ", "xota2 vdd vss ibias vcm sum vout ota\nxota ")
    with pytest.raises(netlist.NetlistError, match="2 ota instances"):
        mdac.load(path)


def test_sum_switch_off_the_inputs(tmp_path):
    path = variant(tmp_path, "XMsum sum p1e vcm", "XMsum sum p1e vin")
    with pytest.raises(netlist.NetlistError, match="xmsum must join the ota's inputs"):
        mdac.load(path)


def test_inverter_with_swapped_supplies(tmp_path):
    path = variant(tmp_path, "XMinvp p2b p2 vdd vdd", "XMinvp p2b p2 vss vdd")
    with pytest.raises(netlist.NetlistError, match="xminvp and xminvn must form an inverter"):
        mdac.load(path)


def test_body_off_its_supply(tmp_path):
    path = variant(tmp_path, "XMfb nf p2 vout vss", "XMfb nf p2 vout vout")
    with pytest.raises(netlist.NetlistError, match="xmfb has its body on vout"):
        mdac.load(path)


def test_missing_ota_port(tmp_path):
    path = variant(tmp_path, ".subckt ota vdd vss ibias vinp vinn vout", ".subckt ota vdd vss ibias vinp vinn")
    with pytest.raises(netlist.NetlistError, match="subcircuit ota has no port vout"):
        mdac.load(path)


def test_missing_file():
    with pytest.raises(netlist.NetlistError, match="cannot read netlist"):
        mdac.load(STAGE.with_name("no_such_stage.spice"))


class Track:
    def __init__(self, net, x1, x2, y, width=500):
        self.net, self.x1, self.x2, self.y = net, x1, x2, y
        self.bottom, self.top = y - width // 2, y + width // 2


def test_tracks_of_two_nets_that_overlap_are_refused():
    with pytest.raises(RuntimeError, match="tracks of vout and vdd meet near x = 5.00 um, y = 80.00 um"):
        mdac.apart([Track("vout", 0, 10000, 80000), Track("vdd", 5000, 20000, 80400)])


def test_tracks_that_touch_are_refused_in_either_order():
    first, second = Track("vout", 0, 10000, 80000), Track("vdd", 10000, 20000, 80000)
    for tracks in ([first, second], [second, first]):
        with pytest.raises(RuntimeError, match="meet"):
            mdac.apart(tracks)


def test_tracks_apart_or_of_one_net_pass():
    mdac.apart([Track("vout", 0, 10000, 80000), Track("vdd", 10001, 20000, 80000),
                Track("vout", 2000, 8000, 80000), Track("vdd", 0, 20000, 80501)])
