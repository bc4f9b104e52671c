import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_ac.sp"
CASES = ROOT / "tests" / "cases" / "ota_ac"
GM = 1e-3
CLOAD = 0.5e-12


def run_bench(standin, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = BENCH.read_text().split("\n", 1)
    # the same header that the sign-off puts in front of a deck
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.temp 27\n.param vdd=3.3\n.include {CASES / standin}\n{body}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", run.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return run, figures


def clean_run(standin, folder):
    run, figures = run_bench(standin, folder)
    assert run.returncode == 0 and "Error" not in run.stdout, run.stdout + run.stderr
    return figures


def gain_db(conductance):
    return 20 * math.log10(GM / conductance)


def test_least_gain_at_the_top_level(tmp_path):
    figures = clean_run("falling.spice", tmp_path)
    expected = [gain_db(0.5e-6 * math.exp((level - 0.3) / 0.6)) for level in (0.3, 0.9, 1.5)]
    assert figures["gain_low_db"][0] == pytest.approx(expected[0], abs=0.05)
    assert figures["gain_mid_db"][0] == pytest.approx(expected[1], abs=0.05)
    assert figures["gain_high_db"][0] == pytest.approx(expected[2], abs=0.05)
    assert figures["gain_db"] == pytest.approx([expected[2]], abs=0.05)


def test_least_gain_at_the_bottom_level(tmp_path):
    figures = clean_run("rising.spice", tmp_path)
    expected = [gain_db(0.5e-6 * math.exp((1.5 - level) / 0.6)) for level in (0.3, 0.9, 1.5)]
    assert figures["gain_db"] == pytest.approx([expected[0]], abs=0.05)
    assert figures["gain_high_db"][0] == pytest.approx(expected[2], abs=0.05)


def test_gain_just_under_the_limit(tmp_path):
    figures = clean_run("low_gain.spice", tmp_path)
    assert figures["gain_db"] == pytest.approx([65.9], abs=0.02)


def test_unity_gain_frequency_by_hand(tmp_path):
    figures = clean_run("falling.spice", tmp_path)
    assert figures["ugf_mhz"] == pytest.approx([GM / (2 * math.pi * CLOAD) / 1e6], rel=0.01)


def test_output_levels_held(tmp_path):
    figures = clean_run("rising.spice", tmp_path)
    assert figures["vout_op"] == pytest.approx([0.3, 0.9, 1.5], abs=0.01)


# what ngspice or the bench prints for each broken stand-in
CAUSES = {
    "wrong_name.spice": "Error: unknown subckt: xdut vdd vss ibias vinp vinn vout ota",
    "open_output.spice": "error: the servo did not hold vout within 10 mV of every level",
}


def refused(run, figures, cause):
    """A broken stand-in gives no gain and shows why, so a run that printed nothing fails."""
    assert "gain_db" not in figures
    assert cause in run.stdout + run.stderr, run.stdout + run.stderr


@pytest.mark.parametrize("standin", CAUSES)
def test_broken_standin_gives_no_gain(standin, tmp_path):
    refused(*run_bench(standin, tmp_path), CAUSES[standin])


@pytest.mark.parametrize("stdout", ["", "\nNote: No compatibility mode selected!\n"])
def test_run_that_printed_nothing_fails(stdout):
    silent = subprocess.CompletedProcess(["ngspice", "-b", "run.sp"], 0, stdout, "")
    for cause in CAUSES.values():
        with pytest.raises(AssertionError):
            refused(silent, {}, cause)
