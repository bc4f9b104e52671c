import math

import pytest

from conftest import ROOT, header, operating_point, probe, run_command, unit_capacitor
from namset import netlist as reader
import noise
import stage_netlist

CASES = ROOT / "tests" / "cases" / "noise"
STAGE_CASES = ROOT / "tests" / "cases" / "stage"
SCRIPT = ROOT / "benches" / "noise.py"
BOLTZMANN = 1.380649e-23
TT = dict(process="tt", temperature=27, vdd=3.3, cap="typ")
CORNERS = {"ff_hot_low": dict(process="ff", temperature=85, vdd=3.0, cap="bcs"),
           "ss_hot": dict(process="ss", temperature=85, vdd=3.0, cap="wcs")}


def kelvin(corner):
    return BOLTZMANN * (corner["temperature"] + 273.15)


def header_file(folder, corner=TT):
    path = folder / "header.spice"
    path.write_text(header(**corner))
    return path


def test_sampled_charge_of_a_resistor_and_capacitors(tmp_path):
    sampled, capacitance = noise.run_sampling(header_file(tmp_path), CASES / "sampling.spice", tmp_path)
    assert capacitance == pytest.approx(1.2e-12, rel=1e-3)
    # sqrt(kT 1.4 pF) / 1.2 pF = 63.47 uV at 27 C, all but 0.1 % of it below 10 GHz
    assert sampled == pytest.approx(math.sqrt(kelvin(TT) * 1.4e-12) / 1.2e-12, rel=3e-3)


def test_amplifier_noise_of_a_resistor_at_the_input(tmp_path):
    vout, total, parts = noise.run_amplifying(header_file(tmp_path), CASES / "amplifying.spice", tmp_path, 0.9, {})
    assert vout == pytest.approx(0.9, abs=1e-3)
    # 4kTR / beta^2 through the closed-loop pole at beta gm / (2 pi (0.5 pF + cf (1 - beta)))
    beta, gm = 0.25, 1e-3
    pole = beta * gm / (2 * math.pi * (0.5e-12 + 0.3e-12 * (1 - beta)))
    density = 4 * kelvin(TT) * 100e3 / beta ** 2
    expected = math.sqrt(density * pole * (math.atan(10e9 / pole) - math.atan(1e3 / pole)))
    assert total == pytest.approx(expected, rel=0.01)
    assert parts == {"other": pytest.approx(total, rel=1e-6)}


def test_amplifier_part_of_a_standin_against_kt_over_c(tmp_path):
    run, figures = run_command(SCRIPT, CASES / "output_switch.spice", tmp_path / "bench", header(**TT))
    assert run.returncode == 0, run.stderr
    assert [round(value, 2) for value in figures["vout_op"]] == [0.3, 0.9, 1.5]
    # sqrt(kT / 0.5 pF) = 91.0 uV at vout, divided by 4; the switch's pole near 450 kHz leaves 0.1 % below 1 kHz
    hand = math.sqrt(kelvin(TT) / 0.5e-12) / 4
    assert figures["switches_mid_uv"][0] * 1e-6 == pytest.approx(hand, rel=0.01)
    for level in stage_netlist.LEVELS:
        assert figures[f"amplifier_{level}_uv"][0] * 1e-6 == pytest.approx(hand, rel=0.02)
    assert figures["amplifier_noise_uv"][0] * 1e-6 == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_sampled_part_against_the_summing_node(corner, mdac_netlist, tmp_path):
    conditions = CORNERS[corner]
    run, figures = run_command(SCRIPT, mdac_netlist, tmp_path / "bench", header(**conditions))
    assert run.returncode == 0, run.stderr

    # C_node from the netlist: the cap_cmim units on sum, the gates on sum and the switch's side on sum,
    # the devices' parts from the operating point of the sampling phase
    stage = stage_netlist.flat_stage(mdac_netlist.read_text())
    units = [element for element in stage.elements if element.model == "cap_cmim" and "sum" in element.nodes]
    gates = stage_netlist.gates_on_sum(stage)
    switches = [element for element in stage.elements if reader.is_mos(element) and "sum" in element.nodes[0::2]]
    prints = [probe(element, name) for element in gates for name in ("cgg", "cgsol", "cgdol")]
    for element in switches:
        side = "d" if element.nodes[0] == "sum" else "s"
        prints += [probe(element, name) for name in (f"c{side}{side}", f"cj{side}", f"cg{side}ol")]
    values = operating_point(mdac_netlist, tmp_path, conditions, prints, amplifying=False)
    capacitors = len(units) * unit_capacitor(conditions["cap"])
    devices = sum(abs(values[name]) for name in prints)
    node = capacitors + devices
    hand = math.sqrt(kelvin(conditions) * node) / capacitors

    sampled = figures["sampled_noise_uv"][0] * 1e-6
    print(f"{corner}: {len(units)} units {capacitors * 1e15:.1f} fF, devices on sum {devices * 1e15:.1f} fF, "
          f"C_node {node * 1e15:.1f} fF, sqrt(kT C_node) / (Cs + Cf) {hand * 1e6:.2f} uV; bench sampled "
          f"{sampled * 1e6:.2f} uV, charged by vin {figures['sampling_capacitance_ff'][0]:.1f} fF, ratio "
          f"{sampled / hand:.3f}; amplifier {figures['amplifier_noise_uv'][0]:.2f} uV, sinks at 0.9 V "
          f"{figures['sink_m4_uv'][0]:.2f} and {figures['sink_m5_uv'][0]:.2f} uV, input "
          f"{figures['input_noise_uv'][0]:.2f} uV")
    assert len(units) == 24
    assert figures["sampling_capacitance_ff"][0] * 1e-15 == pytest.approx(capacitors, rel=0.01)
    assert sampled == pytest.approx(hand, rel=0.10)
    assert figures["input_noise_uv"][0] == pytest.approx(math.hypot(figures["sampled_noise_uv"][0],
                                                                    figures["amplifier_noise_uv"][0]), rel=1e-4)
    levels = [figures[f"amplifier_{level}_uv"][0] for level in stage_netlist.LEVELS]
    assert figures["amplifier_noise_uv"][0] == max(levels)
    for level in stage_netlist.LEVELS:
        assert figures[f"input_noise_{level}_uv"][0] == pytest.approx(
            math.hypot(figures["sampled_noise_uv"][0], figures[f"amplifier_{level}_uv"][0]), rel=1e-4)
    assert figures["noise_margin_uv"][0] == pytest.approx(150 - figures["input_noise_uv"][0], abs=1e-3)
    assert [round(value, 1) for value in figures["vout_op"]] == [0.3, 0.9, 1.5]


def test_sinks_are_found_from_the_pair(mdac_netlist):
    stage = stage_netlist.flat_stage(mdac_netlist.read_text())
    assert noise.sinks(stage) == {"m4": ["xm4_xota"], "m5": ["xm5_xota"]}


def test_sinks_of_an_extracted_netlist():
    stage = stage_netlist.flat_stage((STAGE_CASES / "extracted.spice").read_text())
    with pytest.raises(noise.NoiseError, match="no nmos runs from"):
        noise.sinks(stage)


def test_stage_without_its_pair_fails():
    text = (STAGE_CASES / "hierarchical.spice").read_text().replace(" vinp ", " vinq ", 1)
    stage = stage_netlist.flat_stage(text)
    with pytest.raises(noise.NoiseError, match="no pmos has its gate on vcm"):
        noise.sinks(stage)


@pytest.mark.parametrize("parts, worst", [({"low": 1.0, "mid": 2.0, "high": 1.5}, "mid"),
                                          ({"low": 2.0, "mid": 1.0, "high": 1.5}, "low"),
                                          ({"low": 1.0, "mid": 1.5, "high": 2.0}, "high")])
def test_worst_level_in_every_order(parts, worst):
    assert noise.worst_level(parts) == worst


OUTPUT = """\
onoise_total = 4.000000e-04
onoise_total_n.xdut.xm4_xota.nsg13_hv_nmos = 9.000000e-04
onoise_total_n.xdut.xm4_xota.nsg13_hv_nmos_idid = 3.000000e-04
onoise_total_n.xdut.xm4_xota.nsg13_hv_nmos_flicker = 0.000000e+00
onoise_total_r.xdut.xcs1.r1_thermal = 2.000000e-04
onoise_total_n.xdut.xmfb.nsg13_hv_nmos_rgate = 1.000000e-04
"""


def test_device_parts_sum_their_sources_only():
    parts = noise.device_parts(OUTPUT, "deck")
    assert parts == {"xm4_xota": pytest.approx(9e-8), "xcs1": pytest.approx(4e-8), "xmfb": pytest.approx(1e-8)}
    noise.check_parts(parts, math.sqrt(14e-8), "deck")


@pytest.mark.parametrize("scale", [1.011, 0.989])
def test_parts_that_do_not_add_up_fail(scale):
    parts = noise.device_parts(OUTPUT, "deck")
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.check_parts(parts, math.sqrt(14e-8) * scale, "deck")


def test_garbled_part_fails():
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.device_parts(OUTPUT.replace("2.000000e-04", "2.0000x0e-04"), "deck")


def test_no_parts_fail():
    with pytest.raises(noise.NoiseError, match="no noise part"):
        noise.device_parts("onoise_total = 4.000000e-04\n", "deck")


@pytest.mark.parametrize("output, message", [("", "0 values of onoise_total"),
                                             ("onoise_total = 1e-4\nonoise_total = 2e-4\n", "2 values"),
                                             ("onoise_total = nan\n", "not a number"),
                                             ("onoise_total = 1.0e-4x\n", "not a number")])
def test_missing_twice_or_garbled_value_fails(output, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.value(output, "onoise_total", "deck")


def test_stage_that_vin_does_not_charge_fails():
    with pytest.raises(noise.NoiseError, match="not sampled"):
        noise.sampled_noise(1e-10, 0.0)


def test_bench_without_signoff_fails(tmp_path):
    run, figures = run_command(SCRIPT, tmp_path / "missing.spice", tmp_path / "bench", header(**TT))
    assert run.returncode == 1
    assert "does not exist" in run.stderr and not figures


def test_limit_of_the_noise_row():
    assert noise.noise_limit() == 150


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[spec]]\nname = 'noise'\nmax = \n", "noise.toml"),
    ("[[spec]]\nname = 'gain'\nmax = 150\nunit = 'uV'\n", "no single noise row"),
    ("[[spec]]\nname = 'noise'\nmax = 150\nunit = 'uV'\n[[spec]]\nname = 'noise'\nmax = 160\nunit = 'uV'\n",
     "no single noise row"),
    ("[[spec]]\nname = 'noise'\nmin = 150\nunit = 'uV'\n", "no single noise row"),
    ("[[spec]]\nname = 'noise'\nmax = 0.15\nunit = 'mV'\n", "no single noise row"),
])
def test_missing_or_garbled_noise_row_fails(text, message, tmp_path):
    path = tmp_path / "noise.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.noise_limit(path)
