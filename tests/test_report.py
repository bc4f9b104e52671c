import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from namset import cli
from namset import report as R
from namset.spec import Spec
from namset.tables import Tables

from conftest import table_folder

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


# stage report

SPEC = ROOT / "specs" / "mdac.yaml"
OTA = ROOT / "xschem" / "ota.sch"
STAGE = ROOT / "xschem" / "mdac.sch"
STAND_IN = ROOT / "tests" / "cases" / "report" / "signoff"


@pytest.fixture(scope="module")
def figures():
    return R.predicted_stage(Spec.load(SPEC), Tables(table_folder()), OTA, STAGE)


@pytest.fixture
def signoff(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(STAND_IN, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def single(tau=4e-9, crossover=40e6, gain=80.0, noise=100e-6):
    return {"tt": {"tau": tau, "crossover": crossover, "gain": gain, "noise": noise}}


@pytest.mark.parametrize("kind, predicted, missed", [
    ("tau", 1.299 * 4e-9, False), ("tau", 1.301 * 4e-9, True),
    ("tau", 0.701 * 4e-9, False), ("tau", 0.699 * 4e-9, True),
    ("crossover", 1.299 * 40e6, False), ("crossover", 1.301 * 40e6, True),
    ("crossover", 0.701 * 40e6, False), ("crossover", 0.699 * 40e6, True),
    ("gain", 82.99, False), ("gain", 83.01, True), ("gain", 77.01, False), ("gain", 76.99, True),
    ("noise", 1.299 * 100e-6, False), ("noise", 1.301 * 100e-6, True),
    ("noise", 0.701 * 100e-6, False), ("noise", 0.699 * 100e-6, True),
])
def test_stage_aims_just_inside_and_past(kind, predicted, missed):
    rows, misses = R.compare_stage(single(**{kind: predicted}), single())
    assert len(rows) == 4
    assert [row[1] for row in misses] == ([kind] if missed else [])


@pytest.mark.parametrize("kind, small, large", [("tau", 5.6e-9, 6.4e-9), ("crossover", 56e6, 64e6), ("gain", 85.0, 90.0),
                                                ("noise", 140e-6, 180e-6)])
def test_worst_of_unequal_misses_in_both_orders(kind, small, large):
    simulated = {"tt": single()["tt"], "ss_hot": single()["tt"]}
    for first, second, expected in ((small, large, "ss_hot"), (large, small, "tt")):
        predicted = {"tt": dict(single()["tt"], **{kind: first}), "ss_hot": dict(single()["tt"], **{kind: second})}
        rows, misses = R.compare_stage(predicted, simulated)
        assert len(misses) == 2
        assert R.worst_rows(rows)[kind][0] == expected


def test_schematic_that_still_holds_the_replica_fails():
    first_cut = ROOT / "tests" / "cases" / "schematic" / "ota_first_cut.sch"
    with pytest.raises(R.ReportError, match="ota_first_cut.sch: holds M24, M25, M26, which the OTA model"):
        R.drawn_ota(first_cut)


def test_zero_simulated_noise_fails():
    with pytest.raises(R.ReportError, match="no ratio"):
        R.compare_stage(single(), single(noise=0.0))


def test_stand_in_is_read(signoff):
    simulated, netlists = R.simulated_stage(Spec.load(SPEC), signoff)
    assert simulated["tt"] == pytest.approx({"tau": 2.2178724320e-9, "crossover": 38.6117e6, "gain": 83.58717,
                                             "noise": 140e-6})
    assert set(netlists["gain"].values()) == {"layout"}
    assert set(netlists["tau"].values()) == {"schematic"}
    assert set(netlists["crossover"].values()) == {"schematic"}


def test_missing_values_fail(signoff):
    (signoff / "spec" / "values.csv").unlink()
    with pytest.raises(R.ReportError, match="values.csv: no such file"):
        R.simulated_stage(Spec.load(SPEC), signoff)


@pytest.mark.parametrize("old, new, message", [
    ("ota_gain,ss_hot,79.65985,", "ota_gain,ss_hot,79.6x5985,", "line 3: value '79.6x5985' is not a number"),
    ("noise,tt,140.0,", "noise,tt,nan,", "value 'nan' is not a number"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "header"),
    ("noise,ff_capwcs,140.0,uV,schematic\n", "", "no noise rows at ff_capwcs"),
    ("settling,tt,0.021066666667,%,schematic", "settling,tt,0.021066666667,%,schematic,x", "6 fields, not 5"),
    ("ota_gain,sf_hot,80.27556,dB,layout", "ota_gain,sf_hot,80.27556,dB,extracted", "neither layout nor schematic"),
    ("ota_gain,tt,83.58717,dB,layout", "ota_gain,tt,83.58717,dB,layout\nota_gain,tt,83.6,dB,layout",
     "2 ota_gain rows at tt"),
    ("noise,tt,140.0,uV", "noise,tt,140.0,mV", "noise at tt is in 'mV', not uV"),
    ("settling,fs_cold,0.0018333333333,%,schematic\n", "", "no settling rows at fs_cold"),
    ("phase_margin,sf_hot,77.939,deg,schematic\n", "", "no phase_margin rows at sf_hot"),
])
def test_garbled_values_fail(signoff, old, new, message):
    edit(signoff / "spec" / "values.csv", old, new)
    with pytest.raises(R.ReportError, match=re.escape(message)):
        R.simulated_stage(Spec.load(SPEC), signoff)


def test_missing_step_log_fails(signoff):
    (signoff / "spec" / "step" / "ss_cold" / "run.log").unlink()
    with pytest.raises(R.ReportError, match="ss_cold/run.log: no such log"):
        R.simulated_stage(Spec.load(SPEC), signoff)


@pytest.mark.parametrize("old, new, message", [
    ("tau_ns = 2.2417760002e+00\n", "", "no tau_ns"),
    ("tau_ns = 2.2417760002e+00", "tau_ns = 2.24e+0x", "is not a number"),
    ("tau_ns = 2.2417760002e+00", "tau_ns = 2.24 ns", "is not a number"),
])
def test_garbled_step_log_fails(signoff, old, new, message):
    edit(signoff / "spec" / "step" / "ss_cold" / "run.log", old, new)
    with pytest.raises(R.ReportError, match=message):
        R.simulated_stage(Spec.load(SPEC), signoff)


def test_missing_loop_log_fails(signoff):
    (signoff / "spec" / "loop" / "ff_cold" / "command.log").unlink()
    with pytest.raises(R.ReportError, match="ff_cold/command.log: no such log"):
        R.simulated_stage(Spec.load(SPEC), signoff)


@pytest.mark.parametrize("new, message", [("", "no crossover_mid_mhz"),
                                          ("crossover_mid_mhz = 47.7x\n", "is not a number"),
                                          ("crossover_mhz = 47.7789\n", "no crossover_mid_mhz")])
def test_garbled_loop_log_fails(signoff, new, message):
    (signoff / "spec" / "loop" / "ff_cold" / "command.log").write_text(new)
    with pytest.raises(R.ReportError, match=message):
        R.simulated_stage(Spec.load(SPEC), signoff)


def test_last_tau_is_taken(signoff):
    path = signoff / "spec" / "step" / "tt" / "run.log"
    path.write_text("tau_ns = 9.0\n" + path.read_text())
    assert R.simulated_stage(Spec.load(SPEC), signoff)[0]["tt"]["tau"] == pytest.approx(2.2178724320e-9)


def test_unequal_cap_units_fail(tmp_path):
    copy = tmp_path / "mdac.sch"
    copy.write_text(STAGE.read_text().replace("{name=Cf2 model=cap_cmim w=5.95u l=5.95u", "{name=Cf2 model=cap_cmim w=5.95u l=6.5u"))
    with pytest.raises(R.ReportError, match="not all one unit.*5.95 x 6.5 um m=1: Cf2"):
        R.unit_side(copy)


def test_stage_without_caps_fails(tmp_path):
    copy = tmp_path / "mdac.sch"
    copy.write_text("".join(line for line in STAGE.read_text().splitlines(True) if "cap_cmim.sym" not in line))
    with pytest.raises(R.ReportError, match="no cap_cmim instance"):
        R.unit_side(copy)


def test_drawn_unit():
    assert R.unit_side(STAGE) == 5.95
    assert R.unit_side(STAGE, 24) == 5.95


def test_missing_unit_fails(tmp_path):
    copy = tmp_path / "mdac.sch"
    copy.write_text("".join(line for line in STAGE.read_text().splitlines(True) if "{name=Cs18 " not in line))
    with pytest.raises(R.ReportError, match="23 cap_cmim instances, not the 24 units"):
        R.unit_side(copy, 24)


def test_switches_are_read_from_the_stage(tmp_path, figures):
    copy = tmp_path / "mdac.sch"
    copy.write_text(STAGE.read_text().replace("{name=Mdac\nw=10u\n", "{name=Mdac\nw=2u\n"))
    assert R.drawn_switches(Spec.load(SPEC), copy)["Mdac"].w == 2.0
    narrow = R.predicted_stage(Spec.load(SPEC), Tables(table_folder()), OTA, copy)
    assert narrow["tt"].tau > figures["tt"].tau + 0.3e-9


def test_stage_without_a_switch_fails(tmp_path):
    copy = tmp_path / "mdac.sch"
    copy.write_text(STAGE.read_text().replace("{name=Mfb\n", "{name=Mfeedback\n"))
    with pytest.raises(R.ReportError, match="mdac.sch: no switch Mfb"):
        R.drawn_switches(Spec.load(SPEC), copy)


def test_missing_noise_log_fails(signoff, figures):
    (signoff / "spec" / "noise" / "ff_hot_low" / "command.log").unlink()
    with pytest.raises(R.ReportError, match="ff_hot_low/command.log: no such log"):
        R.noise_split(Spec.load(SPEC), figures, signoff)


def test_sinks_beyond_the_amplifier_fail(signoff, figures):
    edit(signoff / "spec" / "noise" / "ff_hot_low" / "command.log", "sink_m5_uv = 3.0000000000e+01",
         "sink_m5_uv = 1.2000000000e+02")
    with pytest.raises(R.ReportError, match="do not fit"):
        R.noise_split(Spec.load(SPEC), figures, signoff)


def test_noise_split_shares(signoff, figures):
    lines = R.noise_split(Spec.load(SPEC), figures, signoff)
    parts = figures["ff_hot_low"].noise_parts
    share = (parts["M4"] + parts["M5"]) / sum(parts.values())
    # stand-in sinks of 30 uV each in an amplifier part of 120 uV
    assert lines[3].split()[-2:] == [f"{share * 100:.1f}", "12.5"]


def test_hand_check_at_tt(signoff, figures):
    spec = Spec.load(SPEC)
    simulated, netlists = R.simulated_stage(spec, signoff)
    text, _ = R.stage_table(spec, figures, simulated, netlists, signoff)
    row = next(line.split() for line in text.splitlines() if line.startswith("tt "))
    tt = figures["tt"]
    assert tt.tau_loop == pytest.approx(tt.load_effective / (tt.beta * tt.gm), rel=1e-9)
    assert float(row[1]) * 1e-9 == pytest.approx(tt.tau, rel=1e-3)
    assert float(row[4]) * 1e6 == pytest.approx(tt.crossover, rel=1e-3)
    assert float(row[10]) * 1e-6 == pytest.approx(math.hypot(tt.sampled_noise, tt.amplifier_noise), rel=1e-3)


def report(signoff, capsys):
    status = cli.main(["report", "mdac", "--spec", str(SPEC), "--signoff", str(signoff),
                       "--tables", str(table_folder()), "--schematic", str(OTA)])
    return status, capsys.readouterr().out


def test_report_on_the_stand_in(capsys):
    status, out = report(STAND_IN, capsys)
    assert status == 2
    assert f"tau: tau_ns of {STAND_IN / 'spec' / 'step' / '<corner>' / 'run.log'}, on the schematic netlist" in out
    assert (f"crossover: crossover_mid_mhz of {STAND_IN / 'spec' / 'loop' / '<corner>' / 'command.log'}, "
            f"on the schematic netlist") in out
    assert "  miss: ss_capbcs tau, predicted 2.298 ns, simulated 4.666 ns, -50.8 %" in out


def test_report_without_misses(signoff, figures, capsys):
    # simulated figures a little off the predicted ones, within every aim
    lines = ["row,where,value,unit,netlist"]
    for name, f in figures.items():
        lines += [f"ota_gain,{name},{min(f.gains_db.values()) + 1:.5f},dB,layout",
                  f"settling,{name},0.02,%,schematic",
                  f"phase_margin,{name},75.0,deg,schematic",
                  f"noise,{name},{f.noise * 0.8e6:.3f},uV,schematic"]
        (signoff / "spec" / "step" / name / "run.log").write_text(f"tau_ns = {f.tau * 1.2e9:.4f}\n")
        (signoff / "spec" / "loop" / name / "command.log").write_text(f"crossover_mid_mhz = {f.crossover * 0.8e-6:.4f}\n")
        log = signoff / "spec" / "noise" / name / "command.log"
        log.write_text(f"input_noise_uv = {f.noise * 0.8e6:.3f}\nsampled_noise_uv = {f.sampled_noise * 0.95e6:.3f}\n"
                       f"amplifier_noise_uv = {f.amplifier_noise * 0.8e6:.3f}\n"
                       + (log.read_text() if name == "ff_hot_low" else ""))
    (signoff / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    status, out = report(signoff, capsys)
    assert status == 0
    assert "0 of 36 beyond their aim" in out
    assert "aims: total 30 %, sampled 10 %; 0 of 18 beyond them" in out


def test_refusal_exits_with_1(signoff, capsys):
    (signoff / "spec" / "values.csv").unlink()
    status, _ = report(signoff, capsys)
    assert status == 1


def test_mixed_netlists_are_named():
    assert R.where_from({"tt": "layout", "ss_hot": "schematic", "ff_cold": "layout"}) == \
        "the layout netlist at tt, ff_cold; the schematic netlist at ss_hot"


def test_noise_groups_beside_the_bench(signoff, figures):
    lines = R.noise_groups_table(Spec.load(SPEC), figures, signoff)
    here = figures["ff_hot_low"]
    assert lines[0].startswith("noise groups at ff_hot_low, the corner of Namset's largest noise")
    rows = {line.split()[0]: line.split()[1:] for line in lines[2:-1]}
    # stand-in groups at the middle level, its largest amplifier part: pair 50 uV, sink 80 uV
    assert rows["pair"] == [f"{here.noise_groups['pair'] * 1e6:.1f}", "50.0",
                            f"{(here.noise_groups['pair'] * 1e6 / 50 - 1) * 100:+.1f}"]
    assert rows["sink"][1] == "80.0"
    assert rows["total"][:2] == [f"{here.noise * 1e6:.1f}", "140.0"]
    assert lines[-1] == f"worst output level: Namset {here.noise_level:g} V, simulated 0.9 V"


@pytest.mark.parametrize("low, high, level", [(130, 115, "low"), (110, 130, "high")])
def test_bench_groups_at_its_worst_level_in_both_orders(signoff, low, high, level):
    log = signoff / "spec" / "noise" / "ff_hot_low" / "command.log"
    edit(log, "amplifier_low_uv = 1.1000000000e+02", f"amplifier_low_uv = {low}")
    edit(log, "amplifier_high_uv = 1.1500000000e+02", f"amplifier_high_uv = {high}")
    with pytest.raises(R.ReportError, match=f"no pair_{level}_uv"):
        R.bench_groups(log)


def test_missing_bench_group_fails(signoff, figures):
    edit(signoff / "spec" / "noise" / "ff_hot_low" / "command.log", "booster_mid_uv", "boost_mid_uv")
    with pytest.raises(R.ReportError, match="no booster_mid_uv, and no other_mid_uv"):
        R.noise_groups_table(Spec.load(SPEC), figures, signoff)


def test_garbled_bench_group_fails(signoff, figures):
    edit(signoff / "spec" / "noise" / "ff_hot_low" / "command.log", "bias_mid_uv = 2.0000000000e+01",
         "bias_mid_uv = n/a")
    with pytest.raises(R.ReportError, match="is not a number"):
        R.noise_groups_table(Spec.load(SPEC), figures, signoff)


def test_ungrouped_devices_of_an_extracted_stage_are_named(signoff, figures):
    log = signoff / "spec" / "noise" / "ff_hot_low" / "command.log"
    edit(log, "pair_mid_uv = 5.0000000000e+01\n", "other_mid_uv = 9.0000000000e+01\n")
    lines = R.noise_groups_table(Spec.load(SPEC), figures, signoff)
    assert next(line for line in lines if line.startswith("pair ")).split()[1:] == [
        f"{figures['ff_hot_low'].noise_groups['pair'] * 1e6:.1f}", "-"]
    assert "other (simulated only)        90.0" in lines
    assert any(line.startswith("the bench grouped no device as pair;") for line in lines)


def corner_noise(folder, total=140.0, sampled=72.0, amplifier=120.0):
    log = folder / "spec" / "noise" / "tt" / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"input_noise_uv = {total}\nsampled_noise_uv = {sampled}\namplifier_noise_uv = {amplifier}\n")
    return log


def predicted_noise(total=140e-6, sampled=72e-6, amplifier=120e-6):
    return {"tt": SimpleNamespace(noise=total, sampled_noise=sampled, amplifier_noise=amplifier)}


@pytest.mark.parametrize("kind, scale, missed", [
    ("sampled", 1.099, False), ("sampled", 1.101, True), ("sampled", 0.901, False), ("sampled", 0.899, True),
    ("total", 1.299, False), ("total", 1.301, True), ("total", 0.701, False), ("total", 0.699, True),
    ("amplifier", 2.0, False),
])
def test_noise_parts_just_inside_and_past_their_aims(tmp_path, kind, scale, missed):
    corner_noise(tmp_path)
    figures = predicted_noise(**{kind: {"total": 140e-6, "sampled": 72e-6, "amplifier": 120e-6}[kind] * scale})
    lines, misses = R.noise_corner_table(figures, tmp_path)
    assert [row[1] for row in misses] == ([f"noise {kind}"] if missed else [])
    assert lines[2].split()[0] == "tt"


def test_noise_table_hand_figures(tmp_path):
    corner_noise(tmp_path, 150.0, 80.0, 100.0)
    lines, _ = R.noise_corner_table(predicted_noise(120e-6, 72e-6, 110e-6), tmp_path)
    assert lines[2].split() == ["tt", "120.0", "150.0", "-20.0", "72.0", "80.0", "-10.0", "110.0", "100.0", "+10.0"]


def test_missing_corner_noise_log_fails(tmp_path):
    with pytest.raises(R.ReportError, match="tt/command.log: no such log"):
        R.noise_corner_table(predicted_noise(), tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("sampled_noise_uv = 72.0\n", "", "no sampled_noise_uv"),
    ("input_noise_uv = 140.0", "input_noise_uv = 14o", "is not a number"),
    ("amplifier_noise_uv = 120.0", "amplifier_noise_uv = 0", "amplifier part at tt is 0 uV"),
])
def test_garbled_corner_noise_log_fails(tmp_path, old, new, message):
    edit(corner_noise(tmp_path), old, new)
    with pytest.raises(R.ReportError, match=message):
        R.noise_corner_table(predicted_noise(), tmp_path)
