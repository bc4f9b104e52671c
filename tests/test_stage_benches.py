import math

import pytest

from conftest import ROOT, header, operating_point, probe, unit_capacitor
from namset import netlist as reader
import kit
import stage_netlist

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
SS_HOT = dict(process="ss", temperature=85, vdd=3.0, cap="wcs")
TT = dict(process="tt", temperature=27, vdd=3.3, cap="typ")
RANGE = 1.2


def assemble(bench, netlist, folder, corner=TT):
    """The deck as the sign-off runs it: its title, the corner's header and the cells, then the rest."""
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{header(**corner)}.include {netlist}\n{body}")
    return deck


def figures_of(bench, netlist, folder, corner=TT):
    return kit.printed(kit.run(assemble(bench, netlist, folder, corner), folder))


def standin_error(tau):
    return 0.6 * math.exp(-40e-9 / tau) / RANGE * 100


@pytest.mark.parametrize("case, up, down", [("slow_up.spice", 5.8e-9, 5.0e-9), ("slow_down.spice", 5.0e-9, 5.8e-9)])
def test_step_figures_of_a_first_order_standin(case, up, down, tmp_path):
    figures = figures_of("step.sp", CASES / "step" / case, tmp_path)
    assert figures["settled_up_v"] == pytest.approx(1.5, abs=1e-5)
    assert figures["settled_down_v"] == pytest.approx(0.3, abs=1e-5)
    assert figures["start_up_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["sum_start_down_v"] == pytest.approx(0.8, abs=1e-6)
    # signed: a step up still short of its settled value is negative
    assert figures["error40_up_pct"] == pytest.approx(-standin_error(up), rel=0.02)
    assert figures["error40_down_pct"] == pytest.approx(standin_error(down), rel=0.02)
    # meas keeps seven digits, so the output is read to 1 uV
    assert figures["error70_up_pct"] == pytest.approx(-0.6 * math.exp(-70e-9 / up) / RANGE * 100, abs=2e-4)
    assert figures["tau_up_ns"] == pytest.approx(up * 1e9, rel=0.01)
    assert figures["tau_down_ns"] == pytest.approx(down * 1e9, rel=0.01)
    # the slower step is the worst, in either order, and lies just past the 0.05 % of the specification
    assert figures["settle_error_pct"] == pytest.approx(standin_error(5.8e-9), rel=0.02)
    assert figures["settle_error_pct"] > 0.05
    assert figures["tau_ns"] == pytest.approx(5.8, rel=0.01)


@pytest.mark.parametrize("bench, case", [("step.sp", "step/no_sum.spice"), ("supply.sp", "no_such_cell.spice")])
def test_missing_node_or_cell_gives_no_figure(bench, case, tmp_path):
    with pytest.raises(kit.KitError):
        figures_of(bench, CASES / case, tmp_path)


@pytest.mark.parametrize("case, p1, p2", [
    ("p2_larger.spice", 310.0, 0.96 * 330 + 0.04 * 300 + 10),
    ("p1_larger.spice", 340.0, 0.96 * 300 + 0.04 * 330 + 10),
    ("past_limit.spice", 350.1, 0.96 * 300 + 0.04 * 340.1 + 10),
])
def test_supply_figures_of_a_standin(case, p1, p2, tmp_path):
    # p2 is high for 48 of the 50 ns of its phase, so its average holds 2 ns of the p1 current
    figures = figures_of("supply.sp", CASES / "supply" / case, tmp_path)
    assert figures["ibias_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["p1_current_ua"] == pytest.approx(p1, rel=2e-3)
    assert figures["p2_current_ua"] == pytest.approx(p2, rel=2e-3)
    assert figures["current_ua"] == pytest.approx(max(p1, p2), rel=2e-3)


def test_tau_against_the_operating_point_at_ss_hot(mdac_netlist, tmp_path):
    stage = stage_netlist.flat_stage(mdac_netlist.read_text())
    pair = next(element for element in stage.elements if reader.is_mos(element) and element.nodes[1] == "sum")
    on_output = [element for element in stage.elements if reader.is_mos(element) and "vout" in element.nodes[::2]]
    prints = [probe(pair, name) for name in ("gm", "cgg", "cgsol", "cgdol")]
    for element in on_output:
        side = "d" if element.nodes[0] == "vout" else "s"
        prints += [probe(element, f"cj{side}"), probe(element, f"cg{side}ol")]
    values = operating_point(mdac_netlist, tmp_path, SS_HOT, prints, level=0.9)

    unit = unit_capacitor("wcs")
    feedback = 6 * unit
    node = 24 * unit + sum(values[probe(pair, name)] for name in ("cgg", "cgsol", "cgdol"))
    beta = feedback / node
    output = sum(values[name] for name in prints[4:])
    load = 0.5e-12 + output + feedback * (1 - beta)
    hand = load / (beta * values[probe(pair, "gm")])

    (tmp_path / "step").mkdir()
    bench = figures_of("step.sp", mdac_netlist, tmp_path / "step", SS_HOT)
    ratio = bench["tau_ns"] / (hand * 1e9)
    print(f"ss_hot: gm {values[probe(pair, 'gm')] * 1e3:.4f} mS, beta {beta:.4f}, output {output * 1e15:.1f} fF, "
          f"load {load * 1e15:.1f} fF, load / (beta gm) {hand * 1e9:.3f} ns; step bench tau_up_ns "
          f"{bench['tau_up_ns']:.3f}, tau_down_ns {bench['tau_down_ns']:.3f}, tau_ns {bench['tau_ns']:.3f}, "
          f"ratio {ratio:.3f}")
    # the second pole speeds up the dominant closed-loop pole, so the bench lies below the single-pole
    # figure (0.55 to 0.89 of it in the design review); a factor of 2 either way falls outside
    assert 0.45 < ratio < 1.0


def test_supply_against_the_device_currents_at_tt(mdac_netlist, tmp_path):
    stage = stage_netlist.flat_stage(mdac_netlist.read_text())
    fed = [element for element in stage.elements if reader.is_mos(element) and "vdd" in element.nodes[::2]]
    values = operating_point(mdac_netlist, tmp_path, TT, [probe(element, "ids") for element in fed],
                             amplifying=False)
    devices = sum(abs(value) for value in values.values()) * 1e6 + 10

    (tmp_path / "supply").mkdir()
    bench = figures_of("supply.sp", mdac_netlist, tmp_path / "supply", TT)
    print(f"tt, sampling phase: {len(fed)} devices fed from vdd carry {devices - 10:.2f} uA, with ibias "
          f"{devices:.2f} uA; supply bench p1_current_ua {bench['p1_current_ua']:.2f}, p2_current_ua "
          f"{bench['p2_current_ua']:.2f}")
    assert bench["p1_current_ua"] == pytest.approx(devices, rel=0.02)
