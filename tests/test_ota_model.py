import math
from pathlib import Path

import pytest

from namset import ota as O
from namset.kit import Kit
from namset.report import NOISE_AIM
from namset.schematic import read_sizes
from namset.spice import Job, RunFolder
from namset.tables import Tables

from conftest import listed_miss, table_folder

ROOT = Path(__file__).resolve().parents[1]


def namset_point(process, temperature, vdd, vout):
    tables = Tables(table_folder())
    corner = O.CornerTables(tables.get(O.NMOS, process, temperature), tables.get(O.PMOS, process, temperature))
    drawn = read_sizes(ROOT / "xschem" / "ota.sch")
    sizes = {name: O.Mos(name, value["w"], value["l"], value["ng"]) for name, value in drawn.items()}
    return O.operating_point(sizes, corner, vdd, 0.9, vout, 10e-6)


def simulate(folder, netlist, process, temperature, vdd, vout):
    """The schematic OTA with its output held at vout, as in the ota_ac bench."""
    kit = Kit()
    deck = f"""* ota at one bias, {process} {temperature} C
.lib {kit.corner_library} mos_{process}
.temp {temperature}
.include {netlist}
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 0.9
vin vinp vcm dc 0 ac 1
eshift shift 0 vout 0 1
vlevel servo shift dc {0.9 - vout}
lservo servo vinn 1e12
cservo vinn 0 1
cload vout 0 0.5p
xdut vdd vss ibias vinp vinn vout ota
.control
op
let fb = v(xdut.fb)
let fa = v(xdut.fa)
let tail = v(xdut.tail)
let pb = v(xdut.pb)
let tail_current = @n.xdut.xm3.nsg13_hv_pmos[ids]
let pair_gm = @n.xdut.xm2.nsg13_hv_pmos[gm]
print fb fa tail pb tail_current pair_gm
ac dec 10 1 1e9
meas ac gain_db find vdb(vout) at=10
noise v(vout) vin lin 2 1e6 10e6 1
setplot noise1
let density = inoise_spectrum[0]
let density_10 = inoise_spectrum[1]
print density density_10
.endc
.end
"""
    return RunFolder(folder, kit).run(Job("ota_point", deck)).printed


@pytest.fixture(scope="module")
def typical(ota_netlist, tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ota_tt"), ota_netlist, "tt", 27, 3.3, 0.9), namset_point("tt", 27, 3.3, 0.9)


@pytest.fixture(scope="module")
def hot(ota_netlist, tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ota_ss"), ota_netlist, "ss", 85, 3.0, 0.9), namset_point("ss", 85, 3.0, 0.9)


def test_bias_matches_a_direct_simulation(typical):
    simulated, point = typical
    assert point.nodes["tail"] == pytest.approx(simulated["tail"], abs=0.01)
    assert point.nodes["pb"] == pytest.approx(simulated["pb"], abs=0.01)
    assert point["M3"].id == pytest.approx(simulated["tail_current"], rel=0.03)
    assert point["M2"].gm == pytest.approx(simulated["pair_gm"], rel=0.03)


def test_fold_nodes_within_25_mv(typical):
    simulated, point = typical
    assert point.nodes["fa"] == pytest.approx(simulated["fa"], abs=0.025)
    assert point.nodes["fb"] == pytest.approx(simulated["fb"], abs=0.025)


@pytest.mark.parametrize("process, temperature, vdd, vout", [("tt", 27, 3.3, 0.9), ("ss", 85, 3.0, 0.3)])
def test_booster_holds_fb_at_fa(process, temperature, vdd, vout):
    point = namset_point(process, temperature, vdd, vout)
    assert "vref" not in point.nodes
    assert point.nodes["fb"] == point.nodes["fa"]
    assert point.nodes["fa"] == pytest.approx(point.nodes["vbnc"] - point["M6"].vgs)


def test_noise_of_the_bias_lines_cancels_and_the_booster_acts_through_fb():
    point = namset_point("ss", 85, 3.0, 0.9)
    weights = O.noise_weights(point)
    common = ["M3", "M12"] + [f"M{number}" for number in range(17, 24)]
    assert {name: weights[name] for name in common} == dict.fromkeys(common, 0.0)
    g_fb = point["M5"].gds + point["M2"].gds
    for name in O.BOOSTER:
        assert weights[name] == pytest.approx((g_fb / point["M13"].gm) ** 2)


def test_fold_loop_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(O, "FOLD_ITERATIONS", 2)
    with pytest.raises(O.SizingError, match="the fold node fa does not settle in 2 steps"):
        namset_point("tt", 27, 3.3, 0.9)


def test_design_point_with_no_room_below_the_cascode_fails():
    tables = Tables(table_folder())
    corner = O.CornerTables(tables.get(O.NMOS, "tt", 27), tables.get(O.PMOS, "tt", 27))
    drawn = read_sizes(ROOT / "xschem" / "ota.sch")
    kept = {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.KEPT}
    assert O.sink_drain(10e-6, corner, kept, 3.3, 0.45, 4e-6) == pytest.approx(0.066, abs=0.005)
    with pytest.raises(O.SizingError, match="the cascode M6 leaves the sinks 7 mV at the design point"):
        O.sink_drain(10e-6, corner, kept, 3.3, 0.45, 8e-6)


def test_dc_gain_within_3_db(typical):
    simulated, point = typical
    print(f"DC gain at tt, vout 0.9 V: {simulated['gain_db']:.2f} dB simulated, {O.dc_gain_db(point):.2f} dB Namset")
    assert O.dc_gain_db(point) == pytest.approx(simulated["gain_db"], abs=3.0)


@pytest.mark.parametrize("frequency, printed", [(1e6, "density"), (10e6, "density_10")])
def test_input_noise_density_within_the_aim(hot, frequency, printed):
    simulated, point = hot
    density, _ = O.input_noise_spectrum(point, frequency)
    deviation = math.sqrt(density[0]) / simulated[printed] - 1
    figure = f"{deviation * 100:+.1f} % at {frequency / 1e6:g} MHz at ss_hot"
    print(f"Namset's input noise density {math.sqrt(density[0]) * 1e9:.2f} nV/rtHz against ngspice's "
          f"{simulated[printed] * 1e9:.2f} nV/rtHz: {figure}")
    if abs(deviation) > NOISE_AIM:
        listed_miss("namset:predict:noise_density", figure)


def test_flat_density_at_1_mhz_is_the_spectrum_there(hot):
    _, point = hot
    thermal, flicker, _ = O.input_noise_density(point)
    density, _ = O.input_noise_spectrum(point, 1e6)
    assert density[0] == pytest.approx(thermal + flicker / 1e6, rel=0.03)


@pytest.mark.parametrize("text, listed", [
    ("namset:predict:noise_density     Namset lies +41.0 % at 1 MHz at ss_hot from ngspice\n", True),
    ("namset:predict:noise_density     Namset lies +39.0 % at 1 MHz at ss_hot from ngspice\n", False),
    ("namset:predict:noise             +41.0 % at 1 MHz at ss_hot\n", False),
    ("", False),
])
def test_miss_passes_only_as_listed(text, listed, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + text)
    if listed:
        listed_miss("namset:predict:noise_density", "+41.0 % at 1 MHz at ss_hot", pending)
    else:
        with pytest.raises(pytest.fail.Exception, match=r"\+41.0 % at 1 MHz at ss_hot is beyond its aim"):
            listed_miss("namset:predict:noise_density", "+41.0 % at 1 MHz at ss_hot", pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_miss("namset:predict:noise_density", "+41.0 %", tmp_path / "pending")
