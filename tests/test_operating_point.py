import re

import pytest

from conftest import ROOT, header, run_command
import headroom
import kit
import operating_point as bench

CASES = ROOT / "tests" / "cases" / "operating_point"
SCRIPT = ROOT / "benches" / "operating_point.py"
LIMIT_KOHM = bench.IMPEDANCE_LIMIT / 1e3


def run_case(netlist, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    run, figures = run_command(SCRIPT, netlist, folder, header())
    return run, figures


def device(name, model="sg13_hv_nmos", gate="ibias", channel=("fb", "vss")):
    return (name, model, gate, set(channel), 10.0)


def printed_point(level, rows, vout=None):
    # ngspice output of one level for the devices in rows, as (device, vds, vdss)
    lines = [f"v(vout) = {level if vout is None else vout:e}", "v(xdut.fb) = 1.500000e-01", "z_fb = 3.0e+02"]
    for (name, model, *_), vds, vdss in rows:
        lines.append(f"{headroom.probe(name, model, 'vds')} = {vds:e}")
        lines.append(f"{headroom.probe(name, model, 'vdss')} = {vdss:e}")
    return "\n".join(lines) + "\n"


def point(level, rows):
    devices = [row[0] for row in rows]
    return bench.read_point(printed_point(level, rows), level, devices, ["fb"])


# impedance limit

@pytest.mark.parametrize("case, passes", [("below.spice", True), ("above.spice", False)])
def test_impedance_just_past_the_limit(case, passes, tmp_path, monkeypatch):
    run, figures = run_case(CASES / case, tmp_path, monkeypatch)
    assert figures["hold_mid_kohm"][0] == pytest.approx(LIMIT_KOHM * (0.99 if passes else 1.01), rel=1e-3)
    assert (run.returncode == 0) == passes, run.stderr
    if not passes:
        assert "node hold at tt, 0.9 V: 131.3 kohm to ground, above 130 kohm" in run.stderr


def test_node_between_two_current_sources_fails(tmp_path, monkeypatch):
    run, figures = run_case(CASES / "floating.spice", tmp_path, monkeypatch)
    assert run.returncode != 0
    assert min(figures["hold_low_kohm"] + figures["hold_mid_kohm"] + figures["hold_high_kohm"]) > 10 * LIMIT_KOHM
    for level in ("0.3", "0.9", "1.5"):
        assert f"node hold at tt, {level} V:" in run.stderr
    assert "node sink" not in run.stderr


def test_node_pinned_at_the_rail_fails_on_the_source(tmp_path, monkeypatch):
    run, figures = run_case(CASES / "pinned.spice", tmp_path, monkeypatch)
    assert run.returncode != 0
    assert figures["hold_mid_kohm"][0] < LIMIT_KOHM and figures["hold_mid_v"][0] > 3.0
    assert "device xm9 (pmos, gate vbp, hold to vdd) at tt, 0.9 V" in run.stderr


def test_diode_node_passes(tmp_path, monkeypatch):
    run, figures = run_case(CASES / "defined.spice", tmp_path, monkeypatch)
    assert run.returncode == 0, run.stderr
    assert figures["hold_mid_kohm"][0] < LIMIT_KOHM / 4
    assert figures["largest_impedance_kohm"] == [max(value for name, values in figures.items()
                                                     if name.endswith("_kohm") and name != "largest_impedance_kohm"
                                                     for value in values)]


def test_negative_impedance_fails():
    found = bench.failures((0.9, {"fb": 0.15}, {"fb": -2e3}, []), 0.9, "tt")
    assert found == ["node fb at tt, 0.9 V: -2.0 kohm to ground, not positive, so its operating point is unstable"]


# saturation margins read from the printed values

@pytest.mark.parametrize("vds, fails", [(0.1495, True), (0.1505, False)])
def test_device_just_past_its_vdss(vds, fails):
    sink = device("xm5")
    found = bench.failures(point(0.9, [(sink, vds, 0.15)]), 0.9, "tt")
    assert bool(found) == fails
    if fails:
        assert found == ["device xm5 (nmos, gate ibias, fb to vss) at tt, 0.9 V: VDS 149.5 mV is 0.5 mV below "
                         "its vdss of 150.0 mV"]


def test_pmos_margin_from_negative_values():
    mirror = device("xm9", "sg13_hv_pmos", "na", ("pb", "vdd"))
    margin, vds, vdss, _ = point(0.9, [(mirror, -0.21, -0.2)])[3][0]
    assert (vds, vdss) == (0.21, 0.2) and margin == pytest.approx(0.01)


@pytest.mark.parametrize("level, fails", [(0.3, False), (0.9, True), (1.5, True)])
def test_boosted_cascode_excused_only_at_the_bottom(level, fails):
    cascode = device("x21", gate="vboost", channel=("fb", "vout"))
    found = bench.failures(point(level, [(cascode, 0.12, 0.14)]), level, "tt")
    assert bool(found) == fails


def test_cascode_found_by_role_not_by_name():
    # xm7 with the gate of the mirror-side cascode is held to its vdss at 0.3 V
    other = device("xm7", gate="vbnc", channel=("fa", "na"))
    found = bench.failures(point(0.3, [(other, 0.12, 0.14)]), 0.3, "tt")
    assert found and found[0].startswith("device xm7 (nmos, gate vbnc, fa to na) at tt, 0.3 V")


@pytest.mark.parametrize("order", [(0.16, 0.18), (0.18, 0.16)])
def test_least_margin_in_either_order(order):
    devices = [device("xm4", channel=("fa", "vss")), device("xm5")]
    rows = [(item, vds, 0.13) for item, vds in zip(devices, order)]
    margin, vds, _, found = bench.least_margin(point(0.9, rows)[3], 0.9)
    assert margin == pytest.approx(0.03) and vds == 0.16
    assert found[0] == ["xm4", "xm5"][order.index(0.16)]


def test_least_margin_passes_over_the_excused_cascode():
    cascode = device("xm7", gate="vboost", channel=("fb", "vout"))
    margin, _, _, found = bench.least_margin(point(0.3, [(cascode, 0.12, 0.14), (device("xm5"), 0.16, 0.13)])[3], 0.3)
    assert found[0] == "xm5" and margin == pytest.approx(0.03)


@pytest.mark.parametrize("order", [(0.3, 0.9), (0.9, 0.3)])
def test_least_margin_over_levels_in_either_order(order):
    points = {}
    for level, vds in zip(order, (0.15, 0.17)):
        points[level] = point(level, [(device("xm5"), vds, 0.13)])
    margin, _, _, _, level = bench.least_overall(points)
    assert margin == pytest.approx(0.02) and level == order[0]


@pytest.mark.parametrize("order", [(5e3, 60e3), (60e3, 5e3)])
def test_largest_impedance_in_either_order(order):
    points = {0.9: (0.9, {"fa": 0.1, "vbpc": 2.1}, dict(zip(("fa", "vbpc"), order)), [])}
    impedance, node, _ = bench.largest_impedance(points)
    assert impedance == 60e3 and node == ["fa", "vbpc"][order.index(60e3)]


# missing or garbled input

@pytest.mark.parametrize("dropped", ["z_fb", "v(xdut.fb)", "@n.xdut.xm5.nsg13_hv_nmos[vdss]", "v(vout)"])
def test_missing_print_fails(dropped):
    text = printed_point(0.9, [(device("xm5"), 0.16, 0.13)])
    text = "\n".join(line for line in text.splitlines() if not line.startswith(dropped + " "))
    with pytest.raises(bench.OperatingPointError, match=re.escape(f"printed no {dropped}")):
        bench.read_point(text, 0.9, [device("xm5")], ["fb"])


def test_output_off_its_level_fails():
    with pytest.raises(bench.OperatingPointError, match="servo left vout at 0.3150 V"):
        bench.read_point(printed_point(0.3, [], vout=0.315), 0.3, [], ["fb"])


def test_garbled_netlist_fails(tmp_path, monkeypatch):
    run, figures = run_case(CASES / "garbled.spice", tmp_path, monkeypatch)
    assert run.returncode != 0 and "line 4" in run.stderr
    assert figures == {}


def test_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    run, _ = run_command(SCRIPT, CASES / "defined.spice", tmp_path, header())
    assert run.returncode != 0 and "SIGNOFF_CORNER is not set" in run.stderr


def test_dummies_are_not_held_to_vdss():
    dummy = ("x115", "sg13_hv_pmos", "vdd", {"vdd"}, 10.12)
    assert bench.working([dummy, device("xm5")]) == [device("xm5")]


# the drawn ota at tt

def test_drawn_ota_against_a_second_simulation(ota_netlist, tmp_path, monkeypatch):
    run, figures = run_case(ota_netlist, tmp_path / "bench", monkeypatch)
    assert run.returncode == 0, run.stderr
    assert figures["largest_impedance_kohm"][0] < LIMIT_KOHM

    # the diode vbnc by hand from its own small-signal conductances, and the sink vds from node voltages
    deck = tmp_path / "check.sp"
    deck.write_text(header() + f""".include {ota_netlist}
{headroom.ota_ac_circuit()}
.control
alter vlevel dc = 0
op
print v(xdut.fb) @n.xdut.xm5.nsg13_hv_nmos[vdss]
print @n.xdut.xm23.nsg13_hv_nmos[gm] @n.xdut.xm23.nsg13_hv_nmos[gds] @n.xdut.xm22.nsg13_hv_pmos[gds]
.endc
.end
""")
    values = kit.printed(kit.run(deck, tmp_path))
    gm = values["@n.xdut.xm23.nsg13_hv_nmos[gm]"]
    conductance = gm + values["@n.xdut.xm23.nsg13_hv_nmos[gds]"] + values["@n.xdut.xm22.nsg13_hv_pmos[gds]"]
    assert figures["vbnc_mid_kohm"][0] == pytest.approx(1e-3 / conductance, rel=0.01)
    assert figures["vbnc_mid_kohm"][0] == pytest.approx(1e-3 / gm, rel=0.1)

    sink = re.search(r"xm5 \(nmos, gate ibias, fb to vss\): vds ([\d.]+) mV, vdss ([\d.]+) mV, margin ([-+\d.]+) mV",
                     run.stdout.split("level 0.9 V")[1])
    vds, vdss, margin = (float(text) for text in sink.groups())
    assert vds == pytest.approx(values["v(xdut.fb)"] * 1e3, abs=0.05)
    assert vdss == pytest.approx(values["@n.xdut.xm5.nsg13_hv_nmos[vdss]"] * 1e3, abs=0.05)
    assert margin == pytest.approx(vds - vdss, abs=0.1)
