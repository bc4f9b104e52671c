import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from namset import mdac as M
from namset import ota as O
from namset import report as R
from namset.spec import Spec
from namset.tables import Tables

from conftest import listed_miss, table_folder

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mdac.yaml"
OTA = ROOT / "xschem" / "ota.sch"
STAGE = ROOT / "xschem" / "mdac.sch"
BENCH = ROOT / "tests" / "cases" / "noise" / "schematic_bench.toml"
CORNERS = ("tt", "ss_hot", "ff_hot_low")
BENCH_KEYS = ("total", "sampled", "amplifier", "level", *R.NOISE_GROUPS)
TOTAL_AIM = R.NOISE_AIM
SAMPLED_AIM = 0.10


def bench_case(path=BENCH):
    """The noise bench's figures (uV) of the case file at each compared corner."""
    data = tomllib.loads(Path(path).read_text())
    for corner in CORNERS:
        missing = [key for key in BENCH_KEYS if not isinstance(data.get(corner, {}).get(key), (int, float))]
        if missing:
            raise ValueError(f"{path}: {corner} has no number for {', '.join(missing)}")
    return data


@pytest.fixture(scope="module")
def figures():
    return R.predicted_stage(Spec.load(SPEC), Tables(table_folder()), OTA, STAGE)


@pytest.fixture(scope="module")
def point():
    tables = Tables(table_folder())
    corner = O.CornerTables(tables.get(O.NMOS, "ss", 85), tables.get(O.PMOS, "ss", 85))
    return O.operating_point(R.drawn_ota(OTA), corner, 3.0, 0.9, 0.9, 10e-6)


def test_one_flat_source_against_the_single_pole_formula(point, monkeypatch):
    # M2 alone with a flat OTA: its density over gm^2, over beta^2, through the pole at beta gm / (2 pi C)
    def flat(op, s):
        transfer = {name: np.zeros_like(s) for name in op.devices}
        transfer["M2"] = np.ones_like(s)
        return transfer, np.ones_like(s)

    monkeypatch.setattr(O, "noise_transfers", flat)
    cs, cf, rest, load = 0.9e-12, 0.3e-12, 0.3e-12, 0.6e-12
    powers = M.device_noise(point, load, cs, cf, rest, 0.0, (1e3, 1e10))
    gm = point["M1"].gm
    beta = cf / (cs + cf + rest)
    crossover = beta * gm / (2 * math.pi * M.effective_load(load, 0.0, cf, beta))
    hand = M.amplifier_noise(point["M2"].sid / gm ** 2, point["M2"].sfl / gm ** 2, beta, crossover, (1e3, 1e10))
    assert math.sqrt(powers["M2"]) == pytest.approx(hand, rel=0.01)
    assert sum(power for name, power in powers.items() if name != "M2") == 0.0


def test_grid_is_fine_enough(point, monkeypatch):
    coarse = sum(M.device_noise(point, 0.6e-12, 0.9e-12, 0.3e-12, 0.3e-12, 0.0, (1e3, 1e10)).values())
    monkeypatch.setattr(M, "DEVICE_NOISE_POINTS", 400)
    fine = sum(M.device_noise(point, 0.6e-12, 0.9e-12, 0.3e-12, 0.3e-12, 0.0, (1e3, 1e10)).values())
    assert coarse == pytest.approx(fine, rel=1e-3)


def test_transfers_at_low_frequency_are_the_flat_weights(point):
    transfer, signal = O.noise_transfers(point, np.array([2j * math.pi]))
    weights = O.noise_weights(point)
    assert abs(signal[0]) == pytest.approx(1.0, rel=1e-6)
    for name in (*O.SIGNAL_PATH, "M6", "M7", "M10", "M11", *O.BOOSTER):
        assert abs(transfer[name][0]) ** 2 == pytest.approx(weights[name], rel=0.02), name


def test_common_currents_cancel_below_the_fold_poles_only(point):
    transfer, _ = O.noise_transfers(point, 2j * math.pi * np.array([1e3, 1e8]))
    for name in ("M3", "M17", "M18", "M19"):
        low, high = np.abs(transfer[name])
        assert low < 1e-3 * high, name
    for name in ("M12", "M20", "M21", "M22", "M23"):
        assert not np.any(transfer[name])


def test_open_loop_density_falls_from_flicker_to_thermal(point):
    density, parts = O.input_noise_spectrum(point, [1e3, 1e6])
    thermal, flicker, _ = O.input_noise_density(point)
    assert density[0] > 10 * density[1]
    assert sum(part[1] for part in parts.values()) == pytest.approx(density[1])


@pytest.mark.parametrize("first, second", [(1e-12, 4e-12), (4e-12, 1e-12)])
def test_groups_add_their_devices_in_both_orders(first, second):
    groups = M.noise_groups({"M1": first, "M2": second, "M13": 2e-12, "M12": 1e-12, "M20": 3e-12})
    assert groups == {"pair": pytest.approx(5e-12), "booster": pytest.approx(3e-12), "bias": 3e-12}


def test_unknown_device_has_no_group():
    with pytest.raises(KeyError):
        M.noise_groups({"M24": 1e-12})


@pytest.mark.parametrize("corner", CORNERS)
def test_total_against_the_noise_bench(corner, figures):
    bench = bench_case()[corner]
    here = figures[corner]
    deviation = here.noise * 1e6 / bench["total"] - 1
    groups = ", ".join(f"{group} {here.noise_groups[group] * 1e6:.1f}/{bench[group]:.1f}" for group in R.NOISE_GROUPS)
    print(f"{corner}: Namset {here.noise * 1e6:.1f} uV against the bench's {bench['total']:.1f} uV "
          f"({deviation * 100:+.1f} %); groups Namset/bench uV: {groups}")
    if abs(deviation) > TOTAL_AIM:
        listed_miss("namset:predict:noise", f"{deviation * 100:+.1f} % at {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_sampled_part_against_the_noise_bench(corner, figures):
    bench = bench_case()[corner]
    deviation = figures[corner].sampled_noise * 1e6 / bench["sampled"] - 1
    print(f"{corner}: sampled {figures[corner].sampled_noise * 1e6:.2f} uV against {bench['sampled']:.2f} uV "
          f"({deviation * 100:+.1f} %)")
    if abs(deviation) > SAMPLED_AIM:
        listed_miss("namset:predict:noise_sampled", f"{deviation * 100:+.1f} % at {corner}")


def test_case_without_a_figure_fails(tmp_path):
    copy = tmp_path / "bench.toml"
    copy.write_text(BENCH.read_text().replace("sampled = 64.9513\n", ""))
    with pytest.raises(ValueError, match="ss_hot has no number for sampled"):
        bench_case(copy)


def test_garbled_case_fails(tmp_path):
    copy = tmp_path / "bench.toml"
    copy.write_text(BENCH.read_text().replace("total = 129.6964", "total = 129.6964 uV"))
    with pytest.raises(tomllib.TOMLDecodeError):
        bench_case(copy)
