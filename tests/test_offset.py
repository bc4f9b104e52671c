import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest
from namset.schematic import read_sizes

from conftest import ROOT, header
import kit
import offset_hand
import offset_split

BENCH = ROOT / "benches" / "offset.sp"
CASES = ROOT / "tests" / "cases"
SAMPLES = 40
# seeds apart from the sign-off's own, which start at 1
FIRST_SEED = 1001


def deck(folder, include, prefix):
    title, body = BENCH.read_text().split("\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(f"{title}\n{prefix}.include {include}\n{body}")
    return path


def offsets(output):
    return [float(value) for value in re.findall(r"^offset_mv = (\S+)$", output, re.M)]


def run_standin(standin, folder):
    path = deck(folder, CASES / standin, ".temp 27\n.param vdd=3.3\n")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    return run, offsets(run.stdout)


def test_offset_sense(tmp_path):
    run, found = run_standin("offset/plus_3mv.spice", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert found == [pytest.approx(3.0, abs=0.01)]


WRONG_NAME = "Error: unknown subckt: xdut vdd vss ibias vinp vout vout ota"


def refused(run, found, cause):
    """No offset, and the cause in ngspice's output, so a run that printed nothing fails."""
    assert found == []
    assert run.returncode != 0 and cause in run.stdout + run.stderr, run.stdout + run.stderr


def test_wrong_subcircuit_gives_no_offset(tmp_path):
    refused(*run_standin("ota_ac/wrong_name.spice", tmp_path), WRONG_NAME)


@pytest.mark.parametrize("returncode", [0, 1])
def test_run_that_printed_nothing_fails(returncode):
    silent = subprocess.CompletedProcess(["ngspice", "-b", "run.sp"], returncode, "", "")
    with pytest.raises(AssertionError):
        refused(silent, offsets(silent.stdout), WRONG_NAME)


@pytest.fixture(scope="module")
def sigma(ota_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("monte_carlo")

    def sample(seed):
        path = deck(folder / f"seed{seed}", ota_netlist, header(seed=seed))
        found = offsets(kit.run(path, path.parent))
        assert len(found) == 1, f"seed {seed} printed {found}"
        return found[0]

    with ThreadPoolExecutor(max_workers=2) as pool:
        values = list(pool.map(sample, range(FIRST_SEED, FIRST_SEED + SAMPLES)))
    mean = sum(values) / SAMPLES
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (SAMPLES - 1)) * 1e-3


# 40 samples leave about 11 % of uncertainty on sigma, and a factor of 2 either way must fail
def test_sigma_against_hand_estimate(sigma, ota_netlist, tmp_path):
    rows, hand, area_only = offset_hand.estimate(ota_netlist, tmp_path)
    print(f"sigma {sigma * 1e3:.3f} mV from {SAMPLES} samples, hand {hand * 1e3:.3f} mV, "
          f"area terms alone {area_only * 1e3:.3f} mV")
    assert 0.7 < hand / sigma < 1.4


def test_split_against_hand_and_sigma(sigma, ota_netlist, tmp_path):
    (tmp_path / "hand").mkdir()
    (tmp_path / "split").mkdir()
    groups, _, _ = offset_hand.estimate(ota_netlist, tmp_path / "hand")
    rows, total = offset_split.split(ota_netlist, tmp_path / "split")
    by_device = {name: (vt, length) for name, vt, length, *_ in rows}
    pair_length = math.hypot(by_device["xm1"][1], by_device["xm2"][1])
    pair_vt = math.hypot(by_device["xm1"][0], by_device["xm2"][0])
    hand_pair = dict(groups)["pair"]
    print(f"pair length {pair_length * 1e3:.3f} mV split, {hand_pair['length'] * 1e3:.3f} mV by hand; "
          f"split total {total * 1e3:.3f} mV")
    assert pair_length == pytest.approx(hand_pair["length"], rel=0.1)
    assert pair_vt == pytest.approx(hand_pair["vt"], rel=0.1)
    assert 0.7 < total / sigma < 1.4


def test_per_finger_divides_length_terms(ota_netlist, tmp_path):
    whole, _, area_whole = offset_hand.estimate(ota_netlist, tmp_path)
    fingers, _, area_fingers = offset_hand.estimate(ota_netlist, tmp_path, per_finger=True)
    pair, pair_fingers = dict(whole)["pair"], dict(fingers)["pair"]
    count = read_sizes(ROOT / "xschem" / "ota.sch")["M1"]["ng"]
    assert pair_fingers["length"] == pytest.approx(pair["length"] / math.sqrt(count), rel=1e-6)
    assert pair_fingers["vt"] == pytest.approx(pair["vt"], rel=1e-9)
    assert area_fingers == pytest.approx(area_whole, rel=1e-3)


def test_missing_mismatch_parameter_fails():
    with pytest.raises(kit.KitError, match="sg13g2_hv_nmos_dl_mm"):
        offset_hand.mismatch_parameters(CASES / "offset" / "mismatch_without_dl.lib")


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read"):
        offset_hand.mismatch_parameters(tmp_path / "absent.lib")


def test_netlist_without_mirror_fails(ota_netlist, tmp_path):
    text = re.sub(r"^XM9 .*$", "", ota_netlist.read_text(), flags=re.M)
    netlist = tmp_path / "no_mirror.spice"
    netlist.write_text(text)
    with pytest.raises(offset_hand.reader.NetlistError, match="xm9"):
        offset_hand.estimate(netlist, tmp_path)
