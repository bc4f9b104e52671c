import csv
import math
from pathlib import Path

import pytest

from conftest import listed_miss, table_folder
from namset import mdac as M
from namset import ota as O
from namset.report import TAU_AIM, CROSSOVER_AIM, predicted_stage
from namset.spec import Spec
from namset.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mdac.yaml"
BENCHES = ROOT / "tests" / "cases" / "predict" / "stage_benches.csv"
COLUMNS = ["corner", "tau_up_ns", "tau_down_ns", "tau_ns", "crossover_low_mhz", "crossover_mid_mhz",
           "crossover_high_mhz"]

# beta 0.2, 840 fF effective load and 1 mS: a single-pole tau of 4.2 ns, unity gain at 1 / (2 pi 4.2 ns)
BASE = dict(gm=1e-3, c_load=600e-15, cs=900e-15, cf=300e-15, c_rest=300e-15, coupling=0.0)
UNITY = 1 / 4.2e-9
FAR = 1e15


def with_fold_pole(ratio):
    """The round loop with the OTA's fold pole at ratio times the unity-gain frequency, the others far away."""
    return M.AmplificationLoop(**BASE, ota=M.ota_response({"fold": ratio * UNITY / (2 * math.pi),
                                                           "cascode_p": FAR, "mirror": FAR}))


# hand two-pole loops, L(s) = wu / (s (1 + s / wp))

def test_critically_damped_loop():
    # wp = 4 wu: s^2 / wp + s + wu has a double root at -wp / 2 = -2 wu, so tau is 2.1 ns, half the
    # single-pole figure. |L| = 1 where x^4 / 16 + x^2 = 1 with x = w / wu, x^2 = 8 (sqrt(1.25) - 1),
    # x = 0.97174: 36.823 MHz against 37.894 MHz for the single pole
    loop = with_fold_pole(4.0)
    assert loop.tau() == pytest.approx(2.1e-9, rel=1e-4)
    assert loop.crossover() == pytest.approx(36.823e6, rel=1e-4)
    assert abs(loop.gain(36.823e6)) == pytest.approx(1.0, rel=1e-4)


def test_complex_pair_gives_the_envelope():
    # wp = 2 wu: the roots are -wu +/- j wu, so the envelope decays with 1 / wu = 4.2 ns. |L| = 1 where
    # x^4 / 4 + x^2 = 1, x^2 = 2 (sqrt(2) - 1), x = 0.91018: 34.490 MHz
    loop = with_fold_pole(2.0)
    assert loop.tau() == pytest.approx(4.2e-9, rel=1e-4)
    assert loop.crossover() == pytest.approx(34.490e6, rel=1e-4)


def test_switch_pole_lowers_the_crossover():
    # the feedback switch of 2 kOhm puts a pole at 1 / 0.342857 ns (DR11's loop of tests/test_switches.py):
    # y^4 (tf / tau)^2 + y^2 = 1 with y = w tau gives y = 0.99671, 37.769 MHz
    loop = M.AmplificationLoop(**BASE, r_feedback=2e3)
    assert loop.crossover() == pytest.approx(37.769e6, rel=1e-4)
    assert M.AmplificationLoop(**BASE).crossover() == pytest.approx(UNITY / (2 * math.pi), rel=1e-6)


def test_loop_without_gain_fails():
    with pytest.raises(O.SizingError, match="the amplification loop has no gain, gm 0 S"):
        M.AmplificationLoop(**dict(BASE, gm=0.0)).crossover()
    with pytest.raises(O.SizingError, match="the amplification loop's gain is below 1 at"):
        with_fold_pole(1e-9).crossover()


# the sizing's figures come from that loop

@pytest.fixture(scope="module")
def stage():
    spec = Spec.load(SPEC)
    tables = Tables(table_folder())
    return spec, predicted_stage(spec, tables, ROOT / "xschem" / "ota.sch", ROOT / "xschem" / "mdac.sch")


def test_every_step_takes_the_loop_with_the_ota_poles(stage):
    spec, figures = stage
    f = figures["ss_hot"]
    tables = M.corner_tables(Tables(table_folder()), f.corner)
    nmos = tables.of(O.NMOS)
    ota = M.ota_response(O.poles(f.points[0.9]))

    def loop(vdac, vout):
        return M.AmplificationLoop(f.gm, spec.load + f.c_out, f.cs, f.cf, f.cgg + spec.sum_parasitic, spec.coupling,
                                   M.switch_resistance(nmos, "Mfb", spec.switches["Mfb"], 3.0, vout),
                                   M.switch_resistance(nmos, "Mdac", spec.switches["Mdac"], 3.0, vdac), ota)

    for step in f.steps:
        assert step["tau"] == pytest.approx(loop(step["vdac"], step["final"]).tau(), rel=1e-9)
    assert f.tau == max(step["tau"] for step in f.steps)
    assert f.tau < f.tau_loop
    assert f.crossover == pytest.approx(loop(0.5, 0.9).crossover(), rel=1e-9)


# against the step and loop benches of the stage schematic

def read_benches(path=BENCHES):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: header {rows[0] if rows else None} is not {COLUMNS}")
    found = {}
    for fields in rows[1:]:
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: {fields} has {len(fields)} fields, not {len(COLUMNS)}")
        found[fields[0]] = {name: float(value) for name, value in zip(COLUMNS[1:], fields[1:])}
    return found


def test_garbled_bench_case_fails(tmp_path):
    path = tmp_path / "benches.csv"
    path.write_text(",".join(COLUMNS) + "\ntt,1.6,2.1,2.1,37.7,38.6\n")
    with pytest.raises(ValueError, match="has 6 fields, not 7"):
        read_benches(path)
    path.write_text("corner,tau_ns\ntt,2.1\n")
    with pytest.raises(ValueError, match="is not"):
        read_benches(path)
    path.write_text(",".join(COLUMNS) + "\ntt,1.6,2.1,fast,37.7,38.6,38.9\n")
    with pytest.raises(ValueError):
        read_benches(path)


def deviations(predicted, simulated, aim):
    """The relative difference at every corner, and the text of those beyond the aim."""
    found = {name: predicted[name] / simulated[name] - 1 for name in simulated}
    return found, ", ".join(f"{name} {value * 100:+.1f} %" for name, value in found.items() if abs(value) > aim)


@pytest.mark.parametrize("predicted, simulated, expected", [
    ({"tt": 1.31, "ss_hot": 1.0}, {"tt": 1.0, "ss_hot": 1.0}, "tt +31.0 %"),
    ({"tt": 1.0, "ss_hot": 1.29}, {"tt": 1.0, "ss_hot": 1.0}, ""),
    ({"tt": 0.69, "ss_hot": 1.0}, {"tt": 1.0, "ss_hot": 1.0}, "tt -31.0 %"),
    ({"tt": 1.0, "ss_hot": 2.0}, {"tt": 2.0, "ss_hot": 1.0}, "tt -50.0 %, ss_hot +100.0 %"),
])
def test_deviations_just_past_the_aim(predicted, simulated, expected):
    assert deviations(predicted, simulated, 0.30)[1] == expected


def test_every_corner_is_in_the_bench_case(stage):
    spec, figures = stage
    assert set(read_benches()) == set(figures) == {corner.name for corner in spec.corners}


def test_tau_against_the_step_bench(stage):
    _, figures = stage
    benches = read_benches()
    found, missed = deviations({name: f.tau for name, f in figures.items()},
                               {name: row["tau_ns"] * 1e-9 for name, row in benches.items()}, TAU_AIM)
    for name, f in figures.items():
        print(f"{name:<11} tau {f.tau * 1e9:.3f} ns, single-pole {f.tau_loop * 1e9:.3f} ns, step bench "
              f"{benches[name]['tau_ns']:.3f} ns, {found[name] * 100:+.1f} %")
    if missed:
        listed_miss("namset:predict:tau", missed)


def test_tau_of_each_step_against_the_step_bench(stage):
    _, figures = stage
    benches = read_benches()
    predicted, simulated = {}, {}
    for name, f in figures.items():
        for direction, vdac in (("up", 0.3), ("down", 0.8)):
            step = next(item for item in f.steps if item["direction"] == direction and abs(item["vdac"] - vdac) < 1e-9)
            predicted[f"{name} {direction}"] = step["tau"]
            simulated[f"{name} {direction}"] = benches[name][f"tau_{direction}_ns"] * 1e-9
    found, missed = deviations(predicted, simulated, TAU_AIM)
    for name, value in found.items():
        print(f"{name:<15} {predicted[name] * 1e9:.3f} ns against {simulated[name] * 1e9:.3f} ns, {value * 100:+.1f} %")
    if missed:
        listed_miss("namset:predict:step_tau", missed)


def test_crossover_against_the_loop_bench(stage):
    _, figures = stage
    benches = read_benches()
    found, missed = deviations({name: f.crossover for name, f in figures.items()},
                               {name: row["crossover_mid_mhz"] * 1e6 for name, row in benches.items()}, CROSSOVER_AIM)
    for name, f in figures.items():
        print(f"{name:<11} crossover {f.crossover / 1e6:.2f} MHz, loop bench at 0.9 V "
              f"{benches[name]['crossover_mid_mhz']:.2f} MHz, {found[name] * 100:+.1f} %")
    if missed:
        listed_miss("namset:predict:crossover", missed)
