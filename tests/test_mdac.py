import difflib
import math
import shutil
from pathlib import Path

import pytest
import yaml

from namset import cli
from namset import mdac as M
from namset import ota as O
from namset.kit import KitError
from namset.schematic import SchematicError, read_caps, read_sizes
from namset.spec import Spec, SpecError
from namset.tables import TableError, Tables

from conftest import table_folder

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mdac.yaml"
SCHEMATIC = ROOT / "xschem" / "ota.sch"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def sizing():
    return M.size_mdac(Spec.load(SPEC), Tables(table_folder()), SCHEMATIC)


# hand calculations at one point each

def test_sampled_noise_uses_the_whole_summing_node():
    # 900 fF + 300 fF of capacitors, 200 fF of gate and 25 fF of wiring at 85 C:
    # sqrt(1.380649e-23 * 358.15 * 1.425e-12) / 1.2e-12 = 69.95 uV
    node = M.summing_node(900e-15, 300e-15, 200e-15, 25e-15)
    assert node == pytest.approx(1.425e-12)
    assert M.sampled_noise(85, node, 900e-15, 300e-15) == pytest.approx(69.95e-6, rel=1e-3)
    # kT/(Cs + Cf) alone would give 64.19 uV
    assert M.sampled_noise(85, 1.2e-12, 900e-15, 300e-15) == pytest.approx(64.19e-6, rel=1e-3)


def test_feedback_factor_counts_the_gate():
    assert M.feedback_factor(900e-15, 300e-15, 200e-15, 25e-15) == pytest.approx(0.21053, rel=1e-4)
    assert M.feedback_factor(900e-15, 300e-15, 0.0, 0.0) == pytest.approx(0.25)


def test_effective_load_has_cf_in_series():
    # 0.5 pF + 100 fF + 300 fF * (1 - 0.21053) = 836.8 fF
    assert M.effective_load(0.5e-12, 100e-15, 300e-15, 0.21053) == pytest.approx(836.84e-15, rel=1e-4)


def test_time_constant():
    # 836.8 fF / (0.21053 * 0.8 mS) = 4.969 ns
    assert M.time_constant(836.84e-15, 0.21053, 0.8e-3) == pytest.approx(4.969e-9, rel=1e-3)


def test_settling_splits_into_slewing_and_linear():
    tau = 4.969e-9
    slew_rate = 122e-6 / 836.84e-15          # 145.8 V/us, so the linear range is 0.7245 V
    # rising and falling steps alike
    for step in (1.0, -1.0):
        slewing, linear = M.settling(step, slew_rate, tau, 0.6e-3)
        assert slewing == pytest.approx(1.890e-9, rel=2e-3)      # 1 V / 145.8 V/us - tau
        assert linear == pytest.approx(35.26e-9, rel=1e-3)       # tau ln(0.7245 / 0.6 mV)
    for step in (0.5, -0.5):
        slewing, linear = M.settling(step, slew_rate, tau, 0.6e-3)
        assert slewing == 0
        assert linear == pytest.approx(33.41e-9, rel=1e-3)       # tau ln(0.5 / 0.6 mV)

    # a step just inside the error needs no time and one just outside it a little, in either sense
    for sign in (1, -1):
        assert M.settling(sign * 0.599e-3, slew_rate, tau, 0.6e-3) == (0.0, 0.0)
        slewing, linear = M.settling(sign * 0.601e-3, slew_rate, tau, 0.6e-3)
        assert slewing == 0
        assert linear == pytest.approx(tau * math.log(0.601 / 0.6), rel=1e-6)


def test_charge_sharing_leaves_the_output_below_the_reset_level():
    # Cs 0.9, Cf 0.3, gate and wiring 0.225, load and output 0.6 pF; Vin* 0.6 V, vdac 0.3 V, vcm 0.9 V:
    # vout = 0.5 + sum / 3 and 1.425 sum - 0.3 vout = 0.8325, so sum = 0.7415 V and vout = 0.7472 V
    summing, output = M.start_of_amplification(0.6, 0.3, 0.9, 0.9e-12, 0.3e-12, 0.225e-12, 0.6e-12)
    assert summing == pytest.approx(0.74151, abs=1e-4)
    assert output == pytest.approx(0.74717, abs=1e-4)
    assert M.settled_output(0.6, 0.3, 0.9e-12, 0.3e-12) == pytest.approx(1.5)


def test_amplifier_noise_matches_the_single_pole_formula():
    # 2 gamma kT / (beta C) with gamma = 2/3, beta = 0.2, C = 1 pF at 300 K: 166.2 uV
    gm, beta, load = 1e-3, 0.2, 1e-12
    thermal = 2 * 4 * BOLTZMANN * 300 * (2 / 3) / gm
    crossover = beta * gm / (2 * math.pi * load)
    value = M.amplifier_noise(thermal, 0.0, beta, crossover, (1.0, 1e13))
    assert value == pytest.approx(166.2e-6, rel=2e-3)


def test_flicker_is_integrated_over_the_band():
    # K/beta^2 * ln(f2/f1) when the band ends well below the crossover
    value = M.amplifier_noise(0.0, 1e-12, 0.5, 1e12, (1e3, 1e6))
    assert value ** 2 == pytest.approx(4e-12 * math.log(1e3), rel=1e-6)


def test_mim_unit_from_the_kit_terms():
    # 1.5 fF/um2 * 5.77^2 + 0.04 fF/um * 4 * 5.77 = 50.86 fF
    assert M.mim_unit(5.77, 1.5e-15, 4e-17) == pytest.approx(50.86e-15, rel=1e-3)


def test_residue_steps_are_the_bench_conversions():
    spec = Spec.load(SPEC)
    cases = {(round(level, 6), direction): vin for level, direction, vin in M.residue_steps(spec)}
    assert cases[(0.3, "up")] == pytest.approx(0.6)
    assert cases[(0.8, "down")] == pytest.approx(0.675)
    assert len(cases) == 6


# worst corner and misses

@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 1.0, "ss_hot": 2.0}, "max", "ss_hot"),
    ({"tt": 2.0, "ss_hot": 1.0}, "max", "tt"),
    ({"tt": 1.0, "ss_hot": 2.0}, "min", "tt"),
    ({"tt": 2.0, "ss_hot": 1.0}, "min", "ss_hot"),
])
def test_worst_in_both_orders(values, sense, expected):
    assert M.worst(values, sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        M.worst({}, "max")
    with pytest.raises(ValueError):
        M.worst({"tt": 1.0}, "largest")


LIMITS = ROOT / "signoff" / "mdac.limits.toml"
PENDING = ROOT / "signoff" / "pending"
SIZES_ROW = "namset:solver:ota_sizes"


def figures(settle=36e-9, noise=140e-6, current=320e-6, gain=80.0, phase_margin=70.0, booster_ratio=3.5):
    return {"settle": settle, "noise": noise, "current": current, "gain": gain, "phase_margin": phase_margin,
            "booster_ratio": booster_ratio}


def test_limits_are_the_binding_rows():
    assert M.read_limits(LIMITS) == {"gain": 66.0, "phase_margin": 50.0}


@pytest.mark.parametrize("row, just_inside, just_past, label", [
    ("noise", 149.9e-6, 150.1e-6, "noise 150.1 uV at ss_hot"),
    ("current", 349.9e-6, 350.1e-6, "current 350.1 uA at ss_hot"),
    ("settle", 36.99e-9, 37.01e-9, "settling time 37.01 ns at ss_hot"),
    ("gain", 66.01, 65.99, "gain 65.99 dB at ss_hot, limit 66 dB"),
    ("phase_margin", 50.01, 49.99, "phase margin 49.99 deg at ss_hot, limit 50 deg"),
    ("booster_ratio", 3.01, 2.99, "booster crossover 2.99 times the loop crossover at ss_hot, limit 3"),
])
def test_misses_just_past_each_limit(row, just_inside, just_past, label):
    spec = Spec.load(SPEC)
    limits = M.read_limits(LIMITS)
    inside = {"tt": figures(), "ss_hot": figures(**{row: just_inside})}
    assert M.misses(spec, inside, limits) == []
    past = {"tt": figures(), "ss_hot": figures(**{row: just_past})}
    found = M.misses(spec, past, limits)
    assert len(found) == 1 and found[0].startswith(label)


@pytest.mark.parametrize("row, small, large", [
    ("noise", 151e-6, 160e-6),
    ("gain", 60.0, 65.0),
    ("phase_margin", 40.0, 45.0),
    ("booster_ratio", 2.0, 2.5),
])
def test_misses_name_the_worst_corner_in_both_orders(row, small, large):
    spec = Spec.load(SPEC)
    limits = M.read_limits(LIMITS)
    worse, better = (large, small) if row == "noise" else (small, large)
    first = M.misses(spec, {"tt": figures(**{row: better}), "ss_hot": figures(**{row: worse})}, limits)
    second = M.misses(spec, {"tt": figures(**{row: worse}), "ss_hot": figures(**{row: better})}, limits)
    assert len(first) == len(second) == 1
    assert "at ss_hot" in first[0] and "at tt" in second[0]


def test_a_55_db_30_deg_sizing_misses_both_rows():
    spec = Spec.load(SPEC)
    found = M.misses(spec, {"tt": figures(gain=55.0, phase_margin=30.0)}, M.read_limits(LIMITS))
    assert [line.split(" at ")[0] for line in found] == ["gain 55 dB", "phase margin 30 deg"]


def garbled_limits(tmp_path, old, new, count=1):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('name = "ota_gain"', 'name = "ota_gain_typo"', "0 \\[\\[spec\\]\\] rows named ota_gain"),
    ('name = "phase_margin"', 'name = "margin"', "0 \\[\\[spec\\]\\] rows named phase_margin"),
    ('name = "settling"', 'name = "ota_gain"', "2 \\[\\[spec\\]\\] rows named ota_gain"),
    ("min = 66", 'min = "66"', "ota_gain row .* has min '66', not a number"),
    ("min = 50", "max = 50", "phase_margin row .* has min None, not a number"),
    ("min = 50", "min = true", "phase_margin row .* has min True, not a number"),
    ("min = 66", "min = nan", "ota_gain row .* has min nan, not a number"),
    ('name = "ota_gain"', 'name = "ota_gain', "is not valid TOML"),
])
def test_garbled_limits_are_refused(tmp_path, old, new, message):
    with pytest.raises(SpecError, match=message):
        M.read_limits(garbled_limits(tmp_path, old, new))


def test_limits_without_spec_rows_are_refused(tmp_path):
    with pytest.raises(SpecError, match="no \\[\\[spec\\]\\] list"):
        M.read_limits(garbled_limits(tmp_path, "[[spec]]", "[[row]]", count=-1))


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(SpecError, match="does not exist"):
        M.read_limits(tmp_path / "limits.toml")


def test_limits_of_a_spec_without_a_lock_are_the_projects(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["lock"] = None
    (tmp_path / "specs").mkdir()
    path = tmp_path / "specs" / "mdac.yaml"
    path.write_text(yaml.safe_dump(data))
    assert M.default_limits(Spec.load(path)) == LIMITS
    assert M.default_limits(Spec.load(SPEC)) == LIMITS


def test_command_refuses_limits_without_the_gain_row(tmp_path, capsys):
    garbled_limits(tmp_path, 'name = "ota_gain"', 'name = "ota_gain_typo"')
    data = yaml.safe_load(SPEC.read_text())
    data["lock"] = "limits.toml"
    path = tmp_path / "mdac.yaml"
    path.write_text(yaml.safe_dump(data))
    assert cli.main(["size", "mdac", "--spec", str(path), "--tables", str(table_folder()),
                     "--schematic", str(SCHEMATIC)]) == 1
    assert "rows named ota_gain" in capsys.readouterr().err


# refusals (design review DR7)

def linked_tables(tmp_path, leave_out=()):
    source = table_folder()
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in source.glob("*.npz"):
        if path.name not in leave_out:
            (folder / path.name).symlink_to(path)
    return folder


def test_refuses_without_the_ss_table_at_85_c(tmp_path):
    folder = linked_tables(tmp_path, leave_out=("sg13_hv_nmos-ss-85C.npz",))
    with pytest.raises(TableError) as error:
        M.size_mdac(Spec.load(SPEC), Tables(folder), SCHEMATIC)
    text = str(error.value)
    assert "sg13_hv_nmos-ss-85C.npz: no such table" in text
    assert text.count("no such table") == 1


def test_refuses_a_truncated_table(tmp_path):
    name = "sg13_hv_pmos-ss-85C.npz"
    folder = linked_tables(tmp_path, leave_out=(name,))
    data = (table_folder() / name).read_bytes()
    (folder / name).write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match=f"{name}: truncated or garbled"):
        M.size_mdac(Spec.load(SPEC), Tables(folder), SCHEMATIC)


def test_refuses_a_table_of_another_corner(tmp_path):
    name = "sg13_hv_nmos-ff-m40C.npz"
    folder = linked_tables(tmp_path, leave_out=(name,))
    shutil.copy(table_folder() / "sg13_hv_nmos-tt-27C.npz", folder / name)
    with pytest.raises(TableError, match=f"{name}: header section is mos_tt"):
        M.size_mdac(Spec.load(SPEC), Tables(folder), SCHEMATIC)


def test_refuses_an_empty_folder_naming_every_table(tmp_path):
    with pytest.raises(TableError) as error:
        M.size_mdac(Spec.load(SPEC), Tables(tmp_path), SCHEMATIC)
    assert str(error.value).count("no such table") == 18


def test_refuses_a_spec_naming_another_kit(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["kit"] = "nokit"
    data["lock"] = None
    path = tmp_path / "nokit.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(KitError, match="nokit"):
        M.size_mdac(Spec.load(path), schematic=SCHEMATIC)


def test_refuses_a_schematic_that_still_holds_the_replica():
    first_cut = ROOT / "tests" / "cases" / "schematic" / "ota_first_cut.sch"
    with pytest.raises(O.SizingError) as error:
        M.size_mdac(Spec.load(SPEC), Tables(table_folder()), first_cut)
    assert str(error.value) == f"{first_cut} holds M24, M25, M26, which the OTA model does not have"


def test_refuses_a_schematic_without_m23(tmp_path):
    text = SCHEMATIC.read_text()
    start = text.index("{name=M23\n")
    start = text.rindex("\nC {", 0, start) + 1
    end = text.index("}\n", start) + 2
    path = tmp_path / "ota.sch"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(O.SizingError) as error:
        M.size_mdac(Spec.load(SPEC), Tables(table_folder()), path)
    assert str(error.value) == f"{path} lacks M23"


def test_command_rejects_a_malformed_spec(tmp_path, capsys):
    data = yaml.safe_load(SPEC.read_text())
    del data["settling"]["time"]
    data["lock"] = str(ROOT / "signoff" / "mdac.limits.toml")
    path = tmp_path / "broken.yaml"
    path.write_text(yaml.safe_dump(data))
    assert cli.main(["size", "mdac", "--spec", str(path)]) == 1
    assert "settling.time" in capsys.readouterr().err


def test_command_refuses_a_read_point_after_p2(capsys):
    assert cli.main(["size", "mdac", "--spec", str(SPEC), "--fclk", "20e6"]) == 1
    error = capsys.readouterr().err
    assert "settling.window: the read point 40 ns into p2 is after the end of p2" in error
    assert "fclk 20 MHz" in error


# the search aims at the Spec's own settling time, so at 20 MHz it is 19 ns and no unit meets it within the aim
def test_sizing_at_20_mhz_aims_at_its_own_window():
    spec = Spec.load(SPEC).replace(fclk=20e6, settling_window=22e-9, settling_time=19e-9)
    with pytest.raises(O.SizingError, match="settles in 19 ns within the current aim of 330 uA"):
        M.size_mdac(spec, Tables(table_folder()), SCHEMATIC)


# the sized stage

def test_command_and_api_print_the_same_table(sizing, capsys, monkeypatch):
    monkeypatch.setenv("NAMSET_TABLES", str(table_folder()))
    monkeypatch.chdir(ROOT)
    status = cli.main(["size", "mdac", "--gain", "4", "--range", "0.3:1.5", "--fclk", "10e6",
                       "--cload", "0.5p", "--settle", "5e-4"])
    assert status in (0, 2)
    assert capsys.readouterr().out == sizing.table()


def test_table_holds_every_corner_and_device(sizing):
    text = sizing.table()
    for corner in Spec.load(SPEC).corners:
        assert f"\n{corner.name} " in text
    for number in range(1, 24):
        assert f"\nM{number} " in text
    assert "\nM24 " not in text


FIRST_CUT = ROOT / "tests" / "cases" / "write"
STAGE = ROOT / "xschem" / "mdac.sch"


def changed_lines(before, after):
    """Lines that differ at the same place; a write keeps every line where it was, so the counts must agree.
    an alignment by difflib can pair the equal lines of neighbouring instances the other way round."""
    before, after = before.splitlines(), after.splitlines()
    assert len(before) == len(after), f"{len(before)} lines before the write, {len(after)} after"
    return [line for old, new in zip(before, after) if old != new for line in (f"- {old}", f"+ {new}")]


def test_write_sets_the_first_cut_to_the_solver_sizes(sizing, tmp_path):
    # the first-cut copies hold other sizes than the solver's in every instance written, so a write
    # that does nothing fails here
    ota, stage = (Path(shutil.copy(FIRST_CUT / name, tmp_path / name)) for name in ("ota.sch", "mdac.sch"))
    before = {path: path.read_text() for path in (ota, stage)}
    first = read_sizes(ota)
    assert all(first[name]["w"] != pytest.approx(mos.w, abs=1e-3) for name, mos in sizing.sizes.items()
               if name in O.SIZED)
    first_caps = read_caps(stage)
    assert all(cap["w"] != pytest.approx(sizing.unit_side, abs=1e-3) for cap in first_caps.values())

    changed_ota, changed_stage = sizing.write(ota, stage)
    written = read_sizes(ota)
    for name in O.SIZED:
        mos = sizing.sizes[name]
        assert (written[name]["w"], written[name]["l"], written[name]["ng"]) == pytest.approx(
            (mos.w, mos.l, mos.ng), abs=1e-3), name
    for name in O.KEPT:
        assert written[name] == first[name]
    assert all(line[2:].startswith(("w=", "l=", "ng=")) for line in changed_lines(before[ota], ota.read_text()))
    assert len(changed_ota) == len(changed_lines(before[ota], ota.read_text())) // 2

    # the stage: every unit at the solver's side, every switch at the Spec's size, and no other byte
    # changed, which the committed stage (5.95 um units, the Spec's switches) shows once its unit is replaced
    caps = read_caps(stage)
    assert len(caps) == 24
    assert all((cap["w"], cap["l"], cap["m"]) == (pytest.approx(sizing.unit_side), pytest.approx(sizing.unit_side), 1)
               for cap in caps.values())
    switches = read_sizes(stage)
    for name, switch in sizing.spec.switches.items():
        assert (switches[name]["w"], switches[name]["l"], switches[name]["ng"]) == (switch.w, switch.l, 1), name
    side = f"{sizing.unit_side:.3f}".rstrip("0").rstrip(".") + "u"
    assert stage.read_text() == STAGE.read_text().replace("w=5.95u l=5.95u", f"w={side} l={side}")
    assert len(changed_stage) == 24 * 2 + 16


def test_write_refuses_a_stage_without_its_units_and_writes_nothing(sizing, tmp_path):
    ota, stage = (Path(shutil.copy(FIRST_CUT / name, tmp_path / name)) for name in ("ota.sch", "mdac.sch"))
    text = stage.read_text()
    start = text.index("C {sg13g2_pr/cap_cmim.sym} 800 -600")
    stage.write_text(text[:start] + text[text.index("\n", start) + 1:])
    before = ota.read_bytes(), stage.read_bytes()
    with pytest.raises(SchematicError, match="23 cap_cmim instances, not the 24 units of Cs and Cf"):
        sizing.write(ota, stage)
    assert (ota.read_bytes(), stage.read_bytes()) == before


def test_write_refuses_a_stage_without_a_switch_and_writes_nothing(sizing, tmp_path):
    ota, stage = (Path(shutil.copy(FIRST_CUT / name, tmp_path / name)) for name in ("ota.sch", "mdac.sch"))
    stage.write_text(stage.read_text().replace("{name=Mrst\n", "{name=Mreset\n"))
    before = ota.read_bytes(), stage.read_bytes()
    with pytest.raises(SchematicError, match="Mrst: no such MOS or cap_cmim instance"):
        sizing.write(ota, stage)
    assert (ota.read_bytes(), stage.read_bytes()) == before


def test_write_refuses_a_missing_stage_and_writes_nothing(sizing, tmp_path):
    ota = Path(shutil.copy(FIRST_CUT / "ota.sch", tmp_path / "ota.sch"))
    before = ota.read_bytes()
    with pytest.raises(SchematicError, match="mdac.sch: cannot be read"):
        sizing.write(ota, tmp_path / "mdac.sch")
    assert ota.read_bytes() == before


def test_committed_schematic_holds_the_solver_sizes(sizing):
    drawn = read_sizes(SCHEMATIC)
    apart = [name for name, mos in sizing.sizes.items()
             if (drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) != pytest.approx((mos.w, mos.l, mos.ng), abs=1e-3)]
    apart += [name for name, cap in read_caps(STAGE).items() if cap["w"] != pytest.approx(sizing.unit_side, abs=1e-3)]
    listed = any(line.startswith(f"{SIZES_ROW} ") for line in PENDING.read_text().splitlines())
    if apart and listed:
        pytest.xfail(f"{', '.join(apart)} differ from the solver's sizes, a miss that signoff/pending lists")
    assert not apart, f"{', '.join(apart)} differ from the solver's sizes"
    assert not listed, f"signoff/pending lists {SIZES_ROW}, but the schematics hold the solver's sizes"


def test_sized_stage_settles_in_time_at_every_corner(sizing):
    spec = sizing.spec
    for name, corner in sizing.corners.items():
        assert corner.settle <= spec.settling_time * 1.0001, name
        assert corner.current <= spec.current_limit, name


# booster speed (design review DR14)

# the OTA as drawn in fa36c70 (git show d54a5ff:xschem/ota.sch), which the hand figures below follow
FA36C70 = ROOT / "tests" / "cases" / "schematic" / "ota-fa36c70.sch"


def test_booster_crossover_at_tt_against_a_hand_figure():
    spec = Spec.load(SPEC)
    drawn = read_sizes(FA36C70)
    sizes = {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.DEVICES}
    tt = spec.corners[0]
    tables = M.corner_tables(Tables(table_folder()), tt)
    found = M.corner_figures(spec, sizes, tables, tt, 55e-15)

    # the model's bias at tt with vout at 0.9 V, looked up by hand in the tables:
    # M13 40/0.8 um at VSG 1.3845, VSD 0.6988, VSB 1.7396 V: gm 157.7 uS
    # M7 126.23/0.45 um at VGS 0.6857, VDS 0.7240, VSB 0.1760 V: cgg 178.2 fF
    # drains of M13 11.4 fF and M16 (2/2 um, VGS 1.1056, VDS 0.8617 V) 1.0 fF, 190.6 fF on vboost
    # 157.7 uS / (2 pi 190.6 fF) = 131.7 MHz
    n, p = tables.of(O.NMOS), tables.of(O.PMOS)
    gm13 = 40 * p.point(0.8, 1.3845, 0.6988, 1.7396)["gm"]
    c_node = (126.23 * n.point(0.45, 0.6857, 0.7240, 0.1760)["cgg"] + 40 * p.point(0.8, 1.3845, 0.6988, 1.7396)["cdd"]
              + 2 * n.point(2.0, 1.1056, 0.8617, 0.0)["cdd"])
    assert gm13 == pytest.approx(157.7e-6, rel=2e-3)
    assert c_node == pytest.approx(190.6e-15, rel=2e-3)
    assert found.booster_crossovers[0.9] == pytest.approx(131.7e6, rel=0.01)
    assert found.booster_crossovers[0.9] == pytest.approx(gm13 / (2 * math.pi * c_node), rel=2e-3)

    # the figure is the least of the three output levels, at 0.3 V with these sizes
    assert sorted(found.booster_crossovers) == pytest.approx([0.3, 0.9, 1.5])
    assert found.booster_level == 0.3
    assert found.booster_crossover == min(found.booster_crossovers.values())
    assert found.booster_crossover < 0.97 * found.booster_crossovers[0.9]
    assert found.booster_ratio == pytest.approx(found.booster_crossover / found.crossover, rel=1e-9)


@pytest.mark.parametrize("crossovers, level", [
    ({0.3: 120e6, 0.9: 130e6, 1.5: 140e6}, 0.3),
    ({0.3: 140e6, 0.9: 130e6, 1.5: 120e6}, 1.5),
    ({0.3: 130e6, 0.9: 110e6, 1.5: 130e6}, 0.9),
])
def test_booster_figure_is_the_least_level_in_either_order(crossovers, level):
    found = M.booster_figure(crossovers, 40e6)
    assert found == (level, crossovers[level], pytest.approx(crossovers[level] / 40e6))


def test_booster_figure_of_no_level_fails():
    with pytest.raises(ValueError):
        M.booster_figure({}, 40e6)


def test_table_prints_the_booster_crossover_and_ratio(sizing):
    lines = sizing.table().splitlines()
    header = next(line for line in lines if line.startswith("corner "))
    assert "fc MHz fbst MHz fbst/fc" in header
    for name, f in sizing.corners.items():
        row = next(line for line in lines if line.startswith(f"{name} "))
        assert (f" {f.crossover / 1e6:.1f} {f.booster_crossover / 1e6:8.1f} {f.booster_ratio:7.2f} "
                f"{f.booster_level:5.2f} ") in row
    assert f"worst booster ratio: {sizing.worst('booster_ratio', 'min')}" in lines


# the unit search (design review DR15)

SIDES = [round(4.0 + index * 0.05, 6) for index in range(161)]


def hand_placed(current, noise, calls=None):
    """at(side) of a search whose current (uA) and noise (uV) are given by hand."""
    def at(side):
        if calls is not None:
            calls.append(side)
        value = current(side)
        if value is None:
            return None
        return {"side": side, "current": value * 1e-6, "noise": noise(side) * 1e-6}
    return at


def test_search_takes_the_largest_side_within_the_current_aim():
    # 300 + 40 (s - 5)^2 uA breaks the 330 uA aim below 4.14 um and above 5.866 um, so 5.85 um is the largest
    # side within it (328.9 uA) and 5.90 um is just past (332.4 uA); noise 800/s never meets the 130 uV aim,
    # so the largest side is also the least noise (136.8 uV). The earlier search took 5.5 um from its 0.5 um grid.
    calls = []
    at = hand_placed(lambda side: 300 + 40 * (side - 5) ** 2, lambda side: 800 / side, calls)
    chosen = M.choose_unit(SIDES, at, 130e-6, 330e-6)
    assert chosen["side"] == 5.85
    assert chosen["noise"] == pytest.approx(136.75e-6, rel=1e-3)
    assert 5.9 in calls and len(calls) < 30


def test_search_takes_the_least_side_that_meets_both_aims():
    # 250.2 + 10 s uA is within the 330 uA aim up to 7.95 um (329.7 uA); 800/s uV meets the 130 uV aim from
    # 6.2 um (129.0 uV, 312.2 uA), and 6.15 um is just past (130.1 uV). The earlier search took 7.5 um from
    # its 0.5 um grid, at 325.2 uA.
    at = hand_placed(lambda side: 250.2 + 10 * side, lambda side: 800 / side)
    chosen = M.choose_unit(SIDES, at, 130e-6, 330e-6)
    assert chosen["side"] == 6.2
    assert chosen["current"] == pytest.approx(312.2e-6)


def test_search_screens_the_top_and_sides_where_nothing_settles():
    flat = hand_placed(lambda side: 300, lambda side: 800 / side)
    assert M.choose_unit(SIDES, flat, 50e-6, 330e-6)["side"] == 12.0
    assert M.choose_unit(SIDES, flat, 130e-6, 330e-6)["side"] == 6.2
    # no tail settles above 9 um
    settling = hand_placed(lambda side: 300 if side <= 9.0 else None, lambda side: 800 / side)
    assert M.choose_unit(SIDES, settling, 50e-6, 330e-6)["side"] == 9.0


def test_search_without_a_side_within_the_current_aim_finds_none():
    at = hand_placed(lambda side: 330.1, lambda side: 800 / side)
    assert M.choose_unit(SIDES, at, 130e-6, 330e-6) is None
    assert M.choose_unit(SIDES, hand_placed(lambda side: None, lambda side: 1.0), 130e-6, 330e-6) is None


@pytest.mark.parametrize("dip, expected", [(100.0, 5.0), (200.0, 5.85)])
def test_search_takes_the_least_noise_below_the_largest_side_in_either_order(dip, expected):
    # the current of the first case; the noise of 5.0 um is put below or above that of 5.85 um (136.8 uV)
    at = hand_placed(lambda side: 300 + 40 * (side - 5) ** 2, lambda side: dip if side == 5.0 else 800 / side)
    assert M.choose_unit(SIDES, at, 90e-6, 330e-6)["side"] == expected


def search_model():
    spec = Spec.load(SPEC)
    tt = spec.corners[0]
    tables = M.corner_tables(Tables(table_folder()), tt)
    drawn = read_sizes(SCHEMATIC)
    kept = {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.KEPT}
    design = O.design_point(spec, tables, kept, tt.vdd)
    return spec, M.CornerModel(spec, tables, tt, kept, design)


def test_search_screens_with_the_corrected_current():
    spec, model = search_model()
    plain = M.fast_figures(spec, model, 130e-6, 229.0, 55e-15)
    corrected = M.fast_figures(spec, model, 130e-6, 229.0, 55e-15, {"tt": (1.0, 1.0, 1.03)})
    assert corrected["current"] == pytest.approx(1.03 * plain["current"], rel=1e-9)
    assert corrected["amplifier"] == pytest.approx(plain["amplifier"], rel=1e-9)


# the correction loop

def test_corrections_converge_just_inside_the_tolerance():
    fresh = {"tt": (1.0, 1.0, 1.0)}
    assert M.converged(fresh, {"tt": (1.0, 1.0099, 1.0)})
    assert not M.converged(fresh, {"tt": (1.0, 1.0102, 1.0)})
    assert not M.converged(fresh, {})


@pytest.mark.parametrize("fresh, named", [
    ({"tt": (1.02, 1.0, 1.0), "ss_hot": (1.0, 1.04, 1.0)}, "the settling time correction at ss_hot moved by 4.00 %"),
    ({"tt": (1.0, 1.04, 1.0), "ss_hot": (1.02, 1.0, 1.0)}, "the settling time correction at tt moved by 4.00 %"),
    ({"tt": (1.0, 1.0, 0.97), "ss_hot": (1.0, 1.0, 1.0)}, "the current correction at tt moved by 3.00 %"),
])
def test_unconverged_names_the_largest_move_in_either_order(fresh, named):
    previous = {"tt": (1.0, 1.0, 1.0), "ss_hot": (1.0, 1.0, 1.0)}
    text = M.unconverged(8, fresh, previous, 36e-9, 37e-9)
    assert text == f"the sizing did not converge in 8 sized circuits: {named} in the last, against 1 %"


def test_unconverged_with_agreeing_corrections_names_the_slow_circuit():
    previous = {"tt": (1.0, 1.0, 1.0)}
    text = M.unconverged(8, {"tt": (1.0, 1.005, 1.0)}, previous, 37.2e-9, 37e-9)
    assert text.endswith("the model's corrections agree, but the last sized circuit settles in 37.20 ns against 37 ns")


def test_a_sizing_that_does_not_converge_exits_1(capsys, monkeypatch):
    # one sized circuit gives no second correction, so the loop cannot converge within its count
    monkeypatch.setattr(M, "FULL_ATTEMPTS", 1)
    status = cli.main(["size", "mdac", "--spec", str(ROOT / "tests" / "cases" / "cli" / "tt.yaml"),
                       "--tables", str(table_folder()), "--schematic", str(SCHEMATIC)])
    output = capsys.readouterr()
    assert status == 1
    assert output.err == ("namset: the sizing did not converge in 1 sized circuit: "
                          "the first gives no correction to compare with\n")
    assert output.out == ""


# switches (design review DR11)

def test_table_prints_the_switches_at_the_worst_corner(sizing):
    lines = sizing.table().splitlines()
    start = lines.index(next(line for line in lines if line.startswith("switches at ")))
    assert lines[start].startswith("switches at ss_hot, the corner of the largest feedback switch resistance")
    f = sizing.corners["ss_hot"]
    rows = {line.split()[0]: line.split() for line in lines[start + 2:start + 8]}
    assert set(rows) == set(M.PHASES)
    for name, switch in f.switches.items():
        assert float(rows[name][5]) == pytest.approx(switch.resistance, abs=0.05), name
        assert float(rows[name][6]) == pytest.approx(switch.resistance * switch.w, abs=0.5), name
    feedback, dac = rows["Mfb"], rows["Mdac"]
    assert float(feedback[8]) == pytest.approx(f.switches["Mfb"].pole / 1e6, abs=0.05)
    assert float(feedback[9]) == pytest.approx(f.switches["Mfb"].lag, abs=0.005)
    assert float(dac[9]) == pytest.approx(f.switches["Mdac"].zero / 1e6, abs=0.05)
    assert float(dac[10]) == pytest.approx(f.switches["Mdac"].lag, abs=0.005)
    header = next(line for line in lines if line.startswith("corner "))
    assert " tau ns  1p ns " in header and " PM deg  sw deg " in header and " amp uV  sw uV " in header
