import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, header, script_environment
from namset.spec import Spec
import kit
import residue

SCRIPT = ROOT / "benches" / "residue.py"
DECK = ROOT / "benches" / "residue.sp"
CASES = ROOT / "tests" / "cases" / "residue"
SPEC = Spec.load(ROOT / "specs" / "mdac.yaml")
TT = dict(process="tt", temperature=27, vdd=3.3, cap="typ")


def write_data(path, slopes=(0.0, 0.0, 0.0), offset=0.0, rows=None):
    """The deck's file for a stage whose segments are off by the given relative slopes about the
    residue centre, plus an offset (V)."""
    planned = residue.plan(SPEC)
    vin, vdac = planned.T
    ideal = residue.model(vin, vdac, SPEC.gain)
    error = np.repeat(slopes, residue.POINTS) * (ideal - (SPEC.vrl + SPEC.vrh) / 2)
    vout = ideal + error + offset
    lines = [" conversion        vin               vdac              vout"]
    lines += [f" {index:.10e} {a:.10e} {b:.10e} {c:.10e}" for index, (a, b, c) in enumerate(zip(vin, vdac, vout))]
    if rows is not None:
        lines = lines[:rows + 1]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def post(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--data", str(path)], cwd=ROOT, env=script_environment(),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_dac_levels_of_the_paper():
    assert (SPEC.vrl, SPEC.vrh) == (0.3, 1.5)
    assert SPEC.dac_levels == pytest.approx((0.3, 0.5, 0.8), abs=1e-12)


def test_segments_cover_the_residue_range():
    bounds = [residue.segment_bounds(level, 0.3, 1.5, 4) for level in SPEC.dac_levels]
    assert bounds == [pytest.approx(pair, abs=1e-12) for pair in ((0.3, 0.6), (0.45, 0.75), (0.675, 0.975))]
    planned = residue.plan(SPEC)
    assert len(planned) == 27
    values = residue.model(*planned.T, 4)
    assert values.min() == pytest.approx(0.3) and values.max() == pytest.approx(1.5)
    assert np.allclose(np.diff(values.reshape(3, 9), axis=1), 0.15)


def test_ideal_stage_gives_zero(tmp_path):
    figures = residue.report(write_data(tmp_path / "residue.txt"), SPEC)
    values = printed(figures)
    assert values["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert values["residue_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("slope", [0.00501, -0.00501])
def test_slope_just_past_the_limit_in_each_sense(slope, tmp_path):
    values = printed(residue.report(write_data(tmp_path / "residue.txt", (0.0, slope, 0.0)), SPEC))
    assert values["gain_error_pct"] == pytest.approx(100 * slope, abs=1e-5)
    assert abs(values["gain_error_pct"]) > 0.5
    assert values["gain_error_dac1_pct"] == pytest.approx(0, abs=1e-6)
    # a segment 0.6 V either side of the centre moves by 0.501 % of it at its ends
    assert abs(values["residue_error_mv"]) == pytest.approx(abs(slope) * 600, rel=1e-4)


@pytest.mark.parametrize("slopes, worst", [((-0.002, 0.003, 0.0), 0.3), ((0.003, -0.002, 0.0), 0.3),
                                           ((0.0, 0.002, -0.003), -0.3), ((0.0, -0.003, 0.002), -0.3)])
def test_worst_segment_in_both_orders(slopes, worst, tmp_path):
    values = printed(residue.report(write_data(tmp_path / "residue.txt", slopes), SPEC))
    assert values["gain_error_pct"] == pytest.approx(worst, abs=1e-5)


def test_offset_is_read_at_the_residue_centre(tmp_path):
    values = printed(residue.report(write_data(tmp_path / "residue.txt", (0.001, 0.001, 0.001), 0.005), SPEC))
    for index in (1, 2, 3):
        assert values[f"offset_dac{index}_mv"] == pytest.approx(5.0, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(5.0, abs=1e-4)
    assert values["residue_error_mv"] == pytest.approx(5.0 + 0.6, abs=1e-4)


def test_offset_is_the_mean_of_unequal_segments():
    values = printed(residue.report(CASES / "offsets.txt", SPEC))
    offsets = [values[f"offset_dac{index}_mv"] for index in (1, 2, 3)]
    assert offsets == pytest.approx([3.0, -1.0, 4.0], abs=1e-4)
    assert values["offset_mv"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_residue_error_keeps_its_sign(reverse, tmp_path):
    # 3.2 mV below the model in one end segment and 2.5 mV above it in the other
    path = CASES / "negative.txt"
    if reverse:
        path = write_data(tmp_path / "residue.txt", offset=np.repeat((-0.0032, 0.0, 0.0025), residue.POINTS))
    values = printed(residue.report(path, SPEC))
    assert values["residue_error_mv"] == pytest.approx(-3.2, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(-0.7 / 3, abs=1e-4)


def test_good_run_exits_0_and_prints_its_figures():
    run = post(CASES / "good.txt")
    assert run.returncode == 0, run.stderr
    values = printed(run.stdout)
    assert "gain_error_pct" in values, run.stdout
    # slopes 0.12, -0.21 and 0.07 % off; the second segment's top end lies 1.26 + 0.1 mV below the model
    assert values["gain_error_pct"] == pytest.approx(-0.21, abs=1e-5)
    assert values["residue_error_mv"] == pytest.approx(-1.36, abs=1e-4)
    assert values["offset_mv"] == pytest.approx(0.4 / 3, abs=1e-4)


def test_cases_match_their_generator(tmp_path):
    run = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                         env=script_environment(".", "benches"), capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stderr
    for name in ("good.txt", "offsets.txt", "negative.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_missing_file_fails(tmp_path):
    run = post(tmp_path / "residue.txt")
    assert run.returncode == 1
    assert "cannot read" in run.stderr and run.stdout == ""


def test_truncated_file_fails(tmp_path):
    run = post(write_data(tmp_path / "residue.txt", rows=20))
    assert run.returncode == 1
    assert "holds 20 conversions, not 27" in run.stderr


def test_line_cut_short_fails(tmp_path):
    path = write_data(tmp_path / "residue.txt")
    path.write_text(path.read_text()[:-30])
    run = post(path)
    assert run.returncode == 1
    assert "fields, not 4" in run.stderr


def test_non_numeric_line_fails(tmp_path):
    path = write_data(tmp_path / "residue.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    run = post(path)
    assert run.returncode == 1
    assert "line 6" in run.stderr and "not numeric" in run.stderr


def test_nan_from_the_deck_fails(tmp_path):
    path = write_data(tmp_path / "residue.txt")
    lines = path.read_text().splitlines()
    last = lines[9].split()
    lines[9] = " ".join(last[:3] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    run = post(path)
    assert run.returncode == 1 and "not finite" in run.stderr


def test_conversion_off_its_plan_fails(tmp_path):
    path = write_data(tmp_path / "residue.txt")
    lines = path.read_text().splitlines()
    fields = lines[12].split()
    fields[2] = f"{float(fields[2]) + 1e-5:.10e}"
    lines[12] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(residue.ResidueError, match="conversion 11 ran at"):
        residue.report(path, SPEC)


def run_deck(deck_text, folder):
    title, body = deck_text.split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{header(**TT)}.include {CASES / 'ideal.spice'}\n{body}")
    kit.run(deck, folder)
    return folder / "residue.txt"


def test_deck_and_post_script_on_an_ideal_stage(tmp_path):
    values = printed(residue.report(run_deck(DECK.read_text(), tmp_path), SPEC))

    # cf of 1.02 units: gain 1 + 3 / 1.02 against 4, the same in every segment, less 1 / (A beta)
    # from the transconductor's gain of 1e6
    beta = 0.306 / (0.9 + 0.306 + 0.001)
    gain = (1 + 3 / 1.02) / (1 + 1 / (1e6 * beta))
    for index in (1, 2, 3):
        assert values[f"gain_error_dac{index}_pct"] == pytest.approx(100 * (gain / 4 - 1), abs=5e-5)
    assert values["gain_error_pct"] == pytest.approx(-1.4710, abs=1e-4)

    # at the residue centre the ratio error leaves (gain - 4) (0.9 - vdac) / 4, and the 3.3 fC
    # taken off sum adds 3.3 fC / 306 fF to the output
    injected = 1e-15 * 3.3 / 0.306e-12
    for index, level in enumerate((0.3, 0.5, 0.8), start=1):
        expected = (gain - 4) * (0.9 - level) / 4 + injected
        assert values[f"offset_dac{index}_mv"] == pytest.approx(expected * 1e3, abs=0.02)


def test_deck_with_a_wrong_dac_level_fails(tmp_path):
    # the second level written as (vrh + 4 vrl) / 6, which the post script must refuse
    text = DECK.read_text()
    assert "(vrh + 5 * vrl) / 6" in text
    path = run_deck(text.replace("(vrh + 5 * vrl) / 6", "(vrh + 4 * vrl) / 6"), tmp_path)
    with pytest.raises(residue.ResidueError, match="conversion 9 ran at vin"):
        residue.report(path, SPEC)
