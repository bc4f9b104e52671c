import os
from pathlib import Path

import pytest

from namset import report as R
from namset.spec import Spec
from namset.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "tests" / "fixtures" / "report" / "ota_ac-tt-run.log"


def test_reads_the_three_gains():
    assert R.simulated_gains(LOG) == pytest.approx([83.58717, 90.81113, 90.32966])


def test_missing_log_fails(tmp_path):
    with pytest.raises(R.ReportError, match="no such log"):
        R.simulated_gains(tmp_path / "run.log")


def test_log_without_a_level_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("".join(line for line in LOG.read_text().splitlines(True) if "gain_mid_db" not in line))
    with pytest.raises(R.ReportError, match="no gain_mid_db"):
        R.simulated_gains(path)


def test_garbled_gain_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.read_text().replace("gain_high_db = 9.0329660000e+01", "gain_high_db = 9.03e+0x1"))
    with pytest.raises(R.ReportError, match="not a number"):
        R.simulated_gains(path)


@pytest.mark.parametrize("difference, missed", [(2.99, False), (3.01, True), (-2.99, False), (-3.01, True)])
def test_aim_just_inside_and_past(difference, missed):
    rows, misses = R.compare({"tt": [80.0, 90.0, 90.0]}, {"tt": [80.0 - difference, 90.0, 90.0]})
    assert len(rows) == 3
    assert bool(misses) == missed


def test_largest_difference_in_both_orders():
    spec = Spec.load(ROOT / "specs" / "mdac.yaml")
    spec = spec.replace(corners=spec.corners[:2], lock=None)
    names = [corner.name for corner in spec.corners]
    first = R.gain_table(spec, {names[0]: [80, 90, 90], names[1]: [80, 90, 90]},
                         {names[0]: [79, 90, 90], names[1]: [75, 90, 90]}, "test")
    second = R.gain_table(spec, {names[0]: [80, 90, 90], names[1]: [80, 90, 90]},
                          {names[0]: [75, 90, 90], names[1]: [79, 90, 90]}, "test")
    assert f"+5.0 dB at {names[1]}, 0.3 V" in first
    assert f"+5.0 dB at {names[0]}, 0.3 V" in second


def test_corners_must_agree():
    with pytest.raises(R.ReportError, match="corners differ"):
        R.compare({"tt": [1, 2, 3]}, {"ss_hot": [1, 2, 3]})
