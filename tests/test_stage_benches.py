import math
import re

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


# node of each clock source and its level before and after the first edge
CLOCKS = {"vp1": ("p1", "{vdd}", "0"), "vp1e": ("p1e", "{vdd}", "0"), "vp2": ("p2", "0", "{vdd}")}
# phase timing of the architecture from the start of the clock period: where each first edge begins
PHASES = {"vp1e": 47e-9, "vp1": 48e-9, "vp2": 50e-9}
EDGE = 0.5e-9
# times that differ by less than this are taken as equal, so that an edge at the same time is never before
RESOLUTION = 1e-12


class ClockError(Exception):
    pass


def pulses(text):
    """Delay, rise, fall, width and period (s) of each clock source of a deck."""
    found = {}
    for name, (node, first, second) in CLOCKS.items():
        lines = re.findall(rf"^{name}\s.*$", text, re.M | re.I)
        if len(lines) != 1:
            raise ClockError(f"{len(lines)} lines of {name}, not one")
        match = re.fullmatch(rf"{name}\s+{node}\s+0\s+pulse\(([^()]*)\)", lines[0].strip(), re.I)
        if not match:
            raise ClockError(f"{name} is not a pulse on {node}: {lines[0]}")
        fields = match.group(1).split()
        if len(fields) != 7:
            raise ClockError(f"{name} has {len(fields)} pulse values, not 7: {lines[0]}")
        if [field.lower() for field in fields[:2]] != [first, second]:
            raise ClockError(f"{name} runs from {fields[0]} to {fields[1]}, not from {first} to {second}")
        try:
            times = [reader.parse_value(field) for field in fields[2:]]
        except reader.NetlistError as error:
            raise ClockError(f"{name}: {error}") from None
        delay, rise, fall, width, period = times
        if delay < 0 or min(rise, fall, width) <= 0 or rise + width + fall > period:
            raise ClockError(f"{name} has no pulse that fits its period: {lines[0]}")
        found[name] = times
    return found


def middles(delay, rise, fall, width, period):
    """50 % points of the first edge of a pulse and of the edge back."""
    return delay + rise / 2, delay + rise + width + fall / 2


def check_clocks(text):
    clocks = pulses(text)
    p1_fall, p1_rise = middles(*clocks["vp1"])
    p1e_fall, p1e_rise = middles(*clocks["vp1e"])
    p2_rise, p2_fall = middles(*clocks["vp2"])
    if p1_fall - p1e_fall < RESOLUTION:
        raise ClockError(f"p1e falls at {p1e_fall * 1e9:g} ns, not before p1 at {p1_fall * 1e9:g} ns")
    if p2_rise - p1_fall < RESOLUTION:
        raise ClockError(f"p2 rises at {p2_rise * 1e9:g} ns, not after p1 falls at {p1_fall * 1e9:g} ns")
    periods = [clock[4] for clock in clocks.values()]
    if max(periods) - min(periods) > RESOLUTION:
        raise ClockError("the clocks repeat with different periods")
    if min(p1_rise, p1e_rise) - p2_fall < RESOLUTION:
        raise ClockError(f"p2 falls at {p2_fall * 1e9:g} ns, not before p1 and p1e rise at "
                         f"{p1_rise * 1e9:g} and {p1e_rise * 1e9:g} ns")

    # A deck may hold the stage in the sampling phase while it settles from rest, so the period of
    # the first conversion is taken to begin 48 ns before p1 first falls.
    start = clocks["vp1"][0] - PHASES["vp1"]
    for name, phase in PHASES.items():
        delay, rise, fall = clocks[name][:3]
        if max(abs(delay - start - phase), abs(rise - EDGE), abs(fall - EDGE)) > RESOLUTION:
            raise ClockError(f"{name} switches {(delay - start) * 1e9:g} ns into the period with edges of "
                             f"{rise * 1e9:g} and {fall * 1e9:g} ns, not at {phase * 1e9:g} ns with 0.5 ns")


def with_pulse(text, name, **changes):
    """The deck with the clock source name rewritten, its times changed by the given seconds."""
    node, first, second = CLOCKS[name]
    times = dict(zip(("delay", "rise", "fall", "width", "period"), pulses(text)[name]))
    for key, change in changes.items():
        times[key] += change
    values = " ".join(f"{value:.6g}" for value in times.values())
    line = f"{name} {node} 0 pulse({first} {second} {values})"
    return re.sub(rf"^{name}\s.*$", line, text, count=1, flags=re.M | re.I)


@pytest.mark.parametrize("bench", ["step.sp", "residue.sp"])
def test_clock_order_and_phases_of_the_decks(bench):
    check_clocks((BENCHES / bench).read_text())


LONGER = {"width": 100e-9, "period": 100e-9}


@pytest.mark.parametrize("bench, changes", [
    ("residue.sp", {name: {"delay": 200e-9} for name in CLOCKS}),
    ("residue.sp", {"vp1": LONGER, "vp1e": LONGER, "vp2": {"period": 100e-9}}),
    ("step.sp", {"vp2": {"width": -1.0e-6}}),
])
def test_leading_periods_a_longer_period_or_a_shorter_hold_pass(bench, changes):
    text = (BENCHES / bench).read_text()
    for name, change in changes.items():
        text = with_pulse(text, name, **change)
    check_clocks(text)


@pytest.mark.parametrize("bench", ["step.sp", "residue.sp"])
@pytest.mark.parametrize("name, changes, message", [
    ("vp1e", {"delay": 2e-9}, "p1e falls at .* not before p1"),
    ("vp1e", {"delay": 1e-9}, "p1e falls at .* not before p1"),
    ("vp2", {"delay": -2e-9}, "p2 rises at .* not after p1"),
    ("vp1", {"delay": 2e-9}, "p2 rises at .* not after p1"),
    ("vp1", {"delay": 0.5e-9}, "switches .* ns into the period"),
    ("vp2", {"fall": 0.5e-9}, "vp2 switches 50 ns into the period with edges of 0.5 and 1 ns"),
])
def test_clocks_out_of_order_or_off_their_phase_fail(bench, name, changes, message):
    with pytest.raises(ClockError, match=message):
        check_clocks(with_pulse((BENCHES / bench).read_text(), name, **changes))


def test_residue_clock_that_overlaps_the_next_sampling_phase_fails():
    text = with_pulse((BENCHES / "residue.sp").read_text(), "vp2", width=2e-9)
    with pytest.raises(ClockError, match="p2 falls at 100.25 ns, not before p1 and p1e rise"):
        check_clocks(text)


@pytest.mark.parametrize("bench", ["step.sp", "residue.sp"])
@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^vp1e\s.*\n", "", "0 lines of vp1e"),
    (r"^(vp2\s.*\n)", r"\1\1", "2 lines of vp2"),
    (r"^(vp1\s.*?) \S+\)$", r"\1)", "vp1 has 6 pulse values"),
    (r"^(vp1e\s+p1e\s+0\s+pulse\(\S+ \S+ )\S+", r"\1late", "vp1e: cannot read the value 'late'"),
    (r"^(vp2\s+p2\s+0\s+)pulse\(0 \{vdd\}", r"\1pulse({vdd} 0", "vp2 runs from {vdd} to 0"),
    (r"^(vp1\s+p1\s+0\s+)pulse", r"\1dc 0 pulse", "vp1 is not a pulse on p1"),
    (r"^(vp1\s+p1\s+0\s+pulse\(.*)\)$", r"\1", "vp1 is not a pulse on p1"),
])
def test_missing_or_garbled_clock_fails(bench, pattern, replacement, message):
    text = (BENCHES / bench).read_text()
    garbled = re.sub(pattern, replacement, text, flags=re.M | re.I)
    assert garbled != text
    with pytest.raises(ClockError, match=re.escape(message)):
        check_clocks(garbled)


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
