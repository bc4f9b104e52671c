import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, header, operating_point, probe, run_command
from namset import netlist as reader
import kit
import loop
import noise
import stage_netlist

CASES = ROOT / "tests" / "cases" / "loop"
SCRIPT = ROOT / "benches" / "loop.py"
TT = dict(process="tt", temperature=27, vdd=3.3, cap="typ")
FS_COLD = dict(process="fs", temperature=-40, vdd=3.6, cap="typ")


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_probe_against_a_loop_of_known_gain(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "toy.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    frequency, vectors = loop.read_probe(tmp_path / "probe.txt")
    measured = loop.tian(*vectors)

    # the gate capacitance loads the summing node, and cf with the rest loads the output
    s = 2j * math.pi * frequency
    series = 1 / (s * 0.33e-12) + 1 / (s * 1.3e-12)
    output = 1 / (s * 0.5e-12 + 1 / series)
    expected = 1000 * output / (100e3 + output) * 0.33 / (0.33 + 1.3)
    assert np.allclose(measured, expected, rtol=1e-4)


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 351)
    gain = two_pole(frequency, 1e4, 2e3, 60e6)
    crossover, least = loop.margin(frequency, gain)

    exact = 20e6
    for _ in range(50):
        exact = 2e3 * math.sqrt((1e8 / (1 + (exact / 60e6) ** 2)) - 1)
    assert crossover == pytest.approx(exact, rel=2e-3)
    expected = 180 - math.degrees(math.atan(exact / 2e3) + math.atan(exact / 60e6))
    assert least == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("margins", [(60.0, 40.0), (40.0, 60.0)])
def test_least_margin_over_every_crossing(margins):
    # unity is crossed three times: falling at 1 MHz, rising near 5.6 MHz and falling near 14.7 MHz
    frequency = np.logspace(4, 9, 501)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [4, 6.5, 7, 7.5, 9], [2, -0.5, 0.5, -1, -3])
    phase = np.interp(decade, [4, 6, 6.75, 7 + 1 / 6, 9], [-90, margins[0] - 180, -130, margins[1] - 180, -260])
    crossover, least = loop.margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert least == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("gain, message", [
    (lambda f: two_pole(f, 0.5, 2e3, 60e6), "not above 1"),
    (lambda f: -two_pole(f, 1e4, 2e3, 60e6), "not negative"),
    (lambda f: two_pole(f, 1e9, 2e3, 1e12), "stays above 1"),
    (lambda f: np.where(f > 1e6, np.nan, two_pole(f, 1e4, 2e3, 60e6)), "not finite"),
])
def test_loop_gain_that_cannot_be_judged(gain, message):
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(loop.LoopError, match=message):
        loop.margin(frequency, gain(frequency))


@pytest.mark.parametrize("level, vout, passes", [
    (0.3, 0.3101, False), (0.3, 0.2899, False), (1.5, 1.5099, True), (1.5, 1.4901, True)])
def test_output_level_just_past_10_mv(level, vout, passes):
    if passes:
        stage_netlist.check_level(vout, level)
    else:
        with pytest.raises(stage_netlist.StageError, match="more than 10 mV"):
            stage_netlist.check_level(vout, level)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" frequency vx1 vx1\n 1e3 1 0\n 1e4 1 0\n", "not frequency and four"),
    (" frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2\n 1e3 1 0 1 0 1 0 1 0\n 1e4 1 0 1 x 1 0 1 0\n", "cannot read"),
    (" frequency vx1 vx1 ix1 ix1 vx2 vx2 ix2 ix2\n 1e3 1 0 1 0 1 0 1 0\n", "1 rows"),
])
def test_missing_or_garbled_probe_data(text, message, tmp_path):
    path = tmp_path / "probe.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_probe(path)


@pytest.fixture(scope="module")
def tt_loop(mdac_netlist, tmp_path_factory):
    run, figures = run_command(SCRIPT, mdac_netlist, tmp_path_factory.mktemp("loop"), header(**TT),
                               "--schematic", str(mdac_netlist))
    assert run.returncode == 0, run.stdout + run.stderr
    return figures


def test_loop_bench_on_the_schematic(tt_loop):
    assert tt_loop["vout_op"] == pytest.approx([0.3, 0.9, 1.5], abs=0.01)
    levels = [tt_loop[f"pm_{name}_deg"][0] for name in ("low", "mid", "high")]
    assert tt_loop["pm_deg"] == [min(levels)]
    assert 10 < tt_loop["crossover_mhz"][0] < 100
    assert tt_loop["moved_gates"] == [1]
    ratios = [tt_loop[f"booster_ratio_{name}"][0] for name in ("low", "mid", "high")]
    for name, ratio in zip(("low", "mid", "high"), ratios):
        booster = tt_loop[f"booster_crossover_{name}_mhz"][0] / tt_loop[f"crossover_{name}_mhz"][0]
        assert ratio == pytest.approx(booster, rel=1e-3)
    assert tt_loop["booster_ratio"] == [pytest.approx(min(ratios), abs=1e-4)]
    assert tt_loop["booster_pm_deg"] == [min(tt_loop[f"booster_pm_{name}_deg"][0] for name in ("low", "mid", "high"))]


def test_booster_crossover_against_gm_over_c(tt_loop, mdac_netlist, tmp_path):
    stage = stage_netlist.flat_stage(mdac_netlist.read_text())
    cascodes, boost = stage_netlist.boosted_cascodes(stage)
    fold = {next(node for node in (element.nodes[0], element.nodes[2]) if node != "vout") for element in cascodes}
    mos = [element for element in stage.elements if element.model.startswith("sg13_hv_")]
    inputs = [element for element in mos if element.nodes[1] in fold and boost in element.nodes[0::2]]
    drains = [element for element in mos if boost in element.nodes[0::2]]
    prints = ([probe(element, "gm") for element in inputs] + [probe(element, "cgg") for element in cascodes]
              + [probe(element, quantity) for element in drains
                 for quantity in (("cdd", "cjd") if element.nodes[0] == boost else ("css", "cjs"))])
    values = operating_point(mdac_netlist, tmp_path, TT, prints, level=0.9)
    gm = sum(values[name] for name in prints if name.endswith("[gm]"))
    capacitance = sum(values[name] for name in prints if not name.endswith("[gm]"))
    hand = gm / (2 * math.pi * capacitance)
    measured = tt_loop["booster_crossover_mid_mhz"][0] * 1e6
    print(f"tt, vout at 0.9 V: booster input gm {gm * 1e6:.1f} uS over {capacitance * 1e15:.1f} fF on {boost}: "
          f"{hand / 1e6:.1f} MHz; booster loop crossover {measured / 1e6:.1f} MHz ({measured / hand:.3f} of it)")
    assert len(inputs) >= 1 and len(cascodes) >= 1
    # the crossover sits below gm / C, because the cascode's source follows its gate with a gain under
    # one and the sink-drain pole and the booster's mirror take phase and gain near it; a factor of 2
    # either way leaves the band
    assert 0.45 < measured / hand < 0.9


def test_output_runs_to_a_rail_without_the_servo(mdac_netlist, tmp_path):
    # the summing node has no dc path in the amplification phase, which is why the benches add the servo
    copy, _ = stage_netlist.stage_copy(mdac_netlist.read_text(), None, True, mdac_netlist.read_text())
    (tmp_path / "stage.spice").write_text(copy)
    deck = loop.DECK.split(".control")[0].format(level=0.9, header="header.spice", netlist="stage.spice",
                                                 circuit=loop.CIRCUIT, start="")
    (tmp_path / "header.spice").write_text(header(**TT))
    (tmp_path / "open.sp").write_text(deck + ".control\nop\nlet vout_op = v(vout)\nprint vout_op\n.endc\n.end\n")
    vout = kit.printed(kit.run(tmp_path / "open.sp", tmp_path))["vout_op"]
    print(f"without the servo at tt: vout_op = {vout:.4f} V")
    assert abs(vout - 0.9) > 0.1


SMALL_STEP = """\
* small step of vdac in the amplification configuration, vout held at 0.9 V by the servo
.include header.spice
.include stage.spice
.options reltol=1e-5
vsup vdd 0 3.3
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 0.9
vin vin 0 0.6
vdac vdac 0 pwl(0 0.5 10n 0.5 10.1n 0.51)
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 3.3
cload vout 0 0.5p
xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac
.control
* with a print step of 5 ps the first step after the operating point does not converge (timestep too
* small at t = 0 on vout), so the print step is 20 ps and the largest step stays 10 ps
tran 20p 200n 0 10p
meas tran before find v(vout) at=9n
meas tran after find v(vout) at=199n
let error = abs(v(vout) - after) / abs(after - before)
meas tran cross1 when error=0.1 fall=last
meas tran cross2 when error=0.01 fall=last
meas tran lowest min v(vout) from=10n to=199n
let small_tau_ns = (cross2 - cross1) / ln(10) * 1e9
let overshoot_pct = (after - lowest) / abs(after - before) * 100
print small_tau_ns overshoot_pct
.endc
.end
"""


def two_pole_response(crossover, margin):
    """Damping and the slower closed-loop time constant of a two-pole loop of this crossover and margin."""
    second = crossover / math.tan(math.radians(90 - margin))
    unity = crossover * math.sqrt(1 + (crossover / second) ** 2)
    damping = 0.5 * math.sqrt(second / unity)
    roots = np.roots([1 / second, 1, unity])
    return damping, 1 / min(abs(root.real) for root in roots)


def test_margin_against_small_step_overshoot(tt_loop, mdac_netlist, tmp_path):
    copy, _ = stage_netlist.stage_copy(mdac_netlist.read_text(), 0.9, False)
    (tmp_path / "stage.spice").write_text(copy)
    (tmp_path / "header.spice").write_text(header(**TT))
    (tmp_path / "small.sp").write_text(SMALL_STEP)
    figures = kit.printed(kit.run(tmp_path / "small.sp", tmp_path))

    margin, crossover = tt_loop["pm_mid_deg"][0], tt_loop["crossover_mid_mhz"][0] * 2e6 * math.pi
    damping, tau = two_pole_response(crossover, margin)
    overshoot = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)) if damping < 1 else 0.0
    print(f"tt, vout at 0.9 V: margin {margin:.2f} deg at {crossover / 2e6 / math.pi:.2f} MHz, two-pole damping "
          f"{damping:.3f}, overshoot {overshoot:.3f} %, tau {tau * 1e9:.3f} ns; small step: overshoot "
          f"{figures['overshoot_pct']:.3f} %, tau {figures['small_tau_ns']:.3f} ns")
    # a margin of half the measured one would give a two-pole overshoot of 20 % or more
    assert abs(figures["overshoot_pct"] - overshoot) < 2.0
    assert figures["small_tau_ns"] == pytest.approx(tau * 1e9, rel=0.25)


# Newton's method gets 30 iterations, where ngspice gives it 100 before it tries gmin stepping, so that a
# start far from the solution shows without depending on how near the limit it came
OPERATING_POINT = """\
* operating point of a stage bench
.include header.spice
.include stage.spice
.option itl1=30
{circuit}{start}.control
op
let vout_op = v(vout)
print vout_op
.endc
.end
"""
FALLBACKS = ("gmin stepping", "source stepping", "Transient op")
# the loop bench at 0.3 V, and the noise bench's sampling phase, in which the reset holds vout at vcm
# and the ota sits far from balance
STATES = {"loop": (loop.CIRCUIT, 0.3), "sampling": (noise.SAMPLING_CIRCUIT, 0.9)}


def bench_point(text, folder, corner, state, started):
    """vout and ngspice's log of a bench's operating point, with or without the start."""
    folder.mkdir()
    circuit, _ = STATES[state]
    if state == "loop":
        copy, _ = stage_netlist.stage_copy(text, 0.3, True, text, booster=True)
    else:
        copy, _ = stage_netlist.stage_copy(text, charge=True)
    (folder / "stage.spice").write_text(copy)
    (folder / "header.spice").write_text(header(**corner))
    start = ""
    if started:
        nodes = stage_netlist.start_nodes(stage_netlist.flat_stage(text))
        start, _ = stage_netlist.start("header.spice", circuit, copy, nodes, folder, "op", "test")
    (folder / "op.sp").write_text(OPERATING_POINT.format(circuit=circuit, start=start))
    output = kit.run(folder / "op.sp", folder)
    return kit.printed(output)["vout_op"], output


@pytest.mark.parametrize("state", STATES)
@pytest.mark.parametrize("corner", [TT, FS_COLD], ids=["tt", "fs_cold"])
def test_newton_converges_only_from_the_start(corner, state, mdac_netlist, tmp_path):
    text = mdac_netlist.read_text()
    plain, output = bench_point(text, tmp_path / "plain", corner, state, False)
    assert any(fallback in output for fallback in FALLBACKS)

    started, output = bench_point(text, tmp_path / "started", corner, state, True)
    print(f"{state}, {corner['process']} {corner['temperature']} C: vout {plain:.7f} V through ngspice's "
          f"fallbacks, {started:.7f} V by Newton's method from the start")
    assert not any(fallback in output for fallback in FALLBACKS)
    stage_netlist.check_direct(output, "op.sp")
    assert started == pytest.approx(plain, abs=1e-5)
    assert started == pytest.approx(STATES[state][1], abs=1e-3)


def test_fallback_of_the_operating_point_fails_the_bench():
    output = "Note: Transient op started\nNote: Transient op finished successfully\nvout_op = 0.3\n"
    with pytest.raises(stage_netlist.StageError, match="transient fallback"):
        stage_netlist.check_direct(output, "loop_0.3.sp")
    stage_netlist.check_direct("Note: Starting dynamic gmin stepping\nvout_op = 0.3\n", "loop_0.3.sp")


def test_output_20_mv_off_its_level_fails_the_bench(mdac_netlist, tmp_path):
    # M1, on vcm, narrowed by 30 % gives the pair about 20 mV of offset, which the servo passes to vout
    text = mdac_netlist.read_text()
    drawn = reader.width_um(next(element for element in stage_netlist.flat_stage(text).elements
                                 if element.name == "xm1_xota"))
    offset = re.sub(r"^(XM1 fa vinp tail vdd sg13_hv_pmos) w=\S+", rf"\1 w={0.7 * drawn:.2f}u", text, flags=re.M)
    assert offset != text
    netlist = tmp_path / "offset.spice"
    netlist.write_text(offset)
    run, figures = run_command(SCRIPT, netlist, tmp_path / "bench", header(**TT), "--schematic", str(mdac_netlist))
    print(f"tt, M1 at 70 % of its width: vout_op {figures.get('vout_op')}\n{run.stderr}")
    assert run.returncode == 1
    assert "more than 10 mV from 0.3 V" in run.stderr
    assert 0.015 < abs(figures["vout_op"][0] - 0.3) < 0.03
    assert "pm_deg" not in figures
