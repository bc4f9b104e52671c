import copy
import math
from pathlib import Path

import pytest
import yaml

from namset.spec import Corner, Device, Spec, SpecError, parse_quantity

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "mdac.yaml"
LOCK = ROOT / "signoff" / "mdac.limits.toml"
CASES = Path(__file__).resolve().parent / "cases" / "spec"


@pytest.fixture(scope="module")
def original():
    return yaml.safe_load(SPEC.read_text())


@pytest.fixture
def write(tmp_path, original):
    """Write an edited copy of the real spec, its lock given as an absolute path."""

    def edit(change=None):
        data = copy.deepcopy(original)
        data["lock"] = str(LOCK)
        if change:
            change(data)
        path = tmp_path / "mdac.yaml"
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        return path

    return edit


def fails(path, *words):
    with pytest.raises(SpecError) as caught:
        Spec.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message
    return message


def corner(data, name):
    return next(item for item in data["corners"] if item["name"] == name)


# the real specification

def test_real_spec_loads():
    spec = Spec.load(SPEC)
    assert spec.stage == "mdac"
    assert spec.kit == "ihp-sg13g2"
    assert spec.lock == LOCK
    assert spec.gain == 4
    assert len(spec.corners) == 9
    assert spec.dac_levels == pytest.approx((0.3, 0.5, 0.8), abs=1e-12)
    assert spec.cs_units == 18
    assert spec.settling_error == pytest.approx(0.6e-3, rel=1e-12)
    assert spec.temperatures == (-40.0, 27.0, 85.0)
    assert spec.load == pytest.approx(0.5e-12)
    assert spec.noise_band == (1.0e3, 10.0e9)
    assert spec.corners[1] == Corner("ss_hot", "ss", 3.0, 85.0, "wcs")
    assert spec.ota["pair"] == Device(0.45, (10.0, 16.0))
    assert spec.ota["tail"].gm_id is None


def test_copy_with_absolute_lock_loads(write):
    assert Spec.load(write()).corners == Spec.load(SPEC).corners


def test_relative_lock_is_taken_from_the_spec_folder(tmp_path, original):
    (tmp_path / "limits.toml").write_text(LOCK.read_text())
    data = dict(original, lock="limits.toml")
    path = tmp_path / "mdac.yaml"
    path.write_text(yaml.safe_dump(data))
    assert Spec.load(path).lock == tmp_path / "limits.toml"


# unreadable files

def test_missing_file(tmp_path):
    fails(tmp_path / "absent.yaml", "no such file")


def test_garbled_yaml():
    fails(CASES / "garbled.yaml", "not valid YAML")


def test_top_level_list():
    fails(CASES / "top_level_list.yaml", "mapping at the top level")


def test_repeated_key():
    fails(CASES / "repeated_key.yaml", "gain", "twice")


# fields

def test_missing_field(write):
    fails(write(lambda data: data["settling"].pop("time")), "settling.time: missing")


def test_unknown_field(write):
    fails(write(lambda data: data["settling"].update(slew=1e6)), "settling.slew: unknown field")


def test_unknown_device_role(write):
    fails(write(lambda data: data["ota"].update(load={"l": 1.0})), "ota.load: unknown field")


def test_wrong_type_names_field_and_value(write):
    message = fails(write(lambda data: data["settling"].update(time="abc")))
    assert message.endswith("settling.time: expected a positive number, got 'abc'")


@pytest.mark.parametrize("change, field", [
    (lambda data: data.update(gain=True), "gain"),
    (lambda data: data["references"].update(vrh=[1.5]), "references.vrh"),
    (lambda data: data.update(stage=7), "stage"),
    (lambda data: data.update(output_range=[0.3, 0.9, 1.5]), "output_range"),
    (lambda data: data["noise"].update(band=1e9), "noise.band"),
    (lambda data: data.update(settling=37e-9), "settling"),
    (lambda data: data.update(corners={"tt": {}}), "corners"),
    (lambda data: data["corners"][0].update(vdd="3.3V"), "corners[0].vdd"),
    (lambda data: data["ota"]["tail"].update(l="long"), "ota.tail.l"),
    (lambda data: data.update(lock=5), "lock"),
])
def test_wrong_type(write, change, field):
    fails(write(change), f": {field}: ")


def test_quantity_strings_are_read(write):
    def change(data):
        data["load"] = "0.5p"
        data["settling"]["time"] = "37n"

    spec = Spec.load(write(change))
    assert spec.load == pytest.approx(0.5e-12)
    assert spec.settling_time == pytest.approx(37e-9)


@pytest.mark.parametrize("change, field", [
    (lambda data: data.update(load=0.0), "load"),
    (lambda data: data["current"].update(ibias=-10e-6), "current.ibias"),
    (lambda data: corner(data, "tt").update(vdd=0.0), "corners[0].vdd"),
    (lambda data: data["ota"]["pair"].update(gm_id=[0.0, 20.0]), "ota.pair.gm_id[0]"),
])
def test_not_positive(write, change, field):
    fails(write(change), f"{field}: expected a positive number")


# consistency

@pytest.mark.parametrize("section, key, value, attribute, good", [
    ("noise", "aim", 150.001e-6, "noise_aim", False),
    ("noise", "aim", 149.999e-6, "noise_aim", True),
    ("settling", "time", 40.001e-9, "settling_time", False),
    ("settling", "time", 40.0e-9, "settling_time", True),
    ("settling", "window", 100.0e-9, "settling_window", False),
    ("settling", "window", 48.001e-9, "settling_window", False),
    ("settling", "window", 47.999e-9, "settling_window", True),
    ("clock", "edge", 2.001e-9, "clock_edge", False),
    ("clock", "edge", 2.0e-9, "clock_edge", True),
])
def test_value_against_its_bound(write, section, key, value, attribute, good):
    path = write(lambda data: data[section].update({key: value}))
    if good:
        assert getattr(Spec.load(path), attribute) == value
    else:
        fails(path, f"{section}.{key}")


# clock

def test_phase_timing_at_10_mhz():
    spec = Spec.load(SPEC)
    assert spec.amplification_phase == pytest.approx(48e-9, rel=1e-12)
    assert spec.settling_window == pytest.approx(40e-9)
    assert spec.settling_time == pytest.approx(37e-9)


def test_read_point_after_p2_at_20_mhz():
    spec = Spec.load(SPEC)
    with pytest.raises(SpecError) as caught:
        spec.replace(fclk=20e6)
    message = str(caught.value)
    assert ": settling.window: " in message
    assert "40 ns into p2" in message
    assert "23 ns into it at fclk 20 MHz" in message


@pytest.mark.parametrize("window, good", [(23.001e-9, False), (22.999e-9, True)])
def test_read_point_against_p2_at_20_mhz(window, good):
    spec = Spec.load(SPEC)
    if good:
        fast = spec.replace(fclk=20e6, settling_window=window, settling_time=20e-9)
        assert fast.amplification_phase == pytest.approx(23e-9, rel=1e-12)
        assert fast.settling_time == 20e-9
    else:
        with pytest.raises(SpecError, match=": settling.window: "):
            spec.replace(fclk=20e6, settling_window=window, settling_time=20e-9)


@pytest.mark.parametrize("gap, good", [(49.501e-9, False), (49.499e-9, True)])
def test_gap_against_the_half_period(write, gap, good):
    def change(data):
        data["clock"].update(gap=gap)
        data["settling"].update(window=0.4e-9, time=0.3e-9)

    path = write(change)
    if good:
        assert Spec.load(path).amplification_phase == pytest.approx(0.501e-9, rel=1e-6)
    else:
        fails(path, ": clock.gap: ", "leaves 0.499 ns of p2 at fclk 10 MHz")


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("clock"), ("clock: missing",)),
    (lambda data: data.update(clock=2e-9), ("clock: expected a mapping",)),
    (lambda data: data["clock"].pop("edge"), ("clock.edge: missing",)),
    (lambda data: data["clock"].update(gap="2 ns"), ("clock.gap: expected a positive number, got '2 ns'",)),
    (lambda data: data["clock"].update(gap=-2e-9), ("clock.gap: expected a positive number",)),
    (lambda data: data["clock"].update(edge=0.0), ("clock.edge: expected a positive number",)),
    (lambda data: data["clock"].update(edge=[0.5e-9]), ("clock.edge: expected a positive number",)),
    (lambda data: data["settling"].update(window=-40e-9), ("settling.window: expected a positive number",)),
    (lambda data: data["settling"].update(window="40ns"), ("settling.window: expected a positive number",)),
])
def test_bad_timing_field(write, change, words):
    fails(write(change), *words)


# the lock is dropped here so that only the temperature range is checked
@pytest.mark.parametrize("name, temperature", [("ss_hot", 85.01), ("ff_cold", -40.01)])
def test_corner_temperature_outside_range(write, name, temperature):
    def change(data):
        data["lock"] = None
        corner(data, name).update(temperature=temperature)

    fails(write(change), "temperature", name, "outside")


@pytest.mark.parametrize("change, field", [
    (lambda data: data.update(output_range=[1.5, 0.3]), "output_range"),
    (lambda data: data.update(output_range=[0.9, 0.9]), "output_range"),
    (lambda data: data.update(references={"vrl": 1.5, "vrh": 0.3}), "references"),
    (lambda data: data.update(temperature=[85, -40]), "temperature"),
    (lambda data: data["noise"].update(band=[10e9, 1e3]), "noise.band"),
    (lambda data: data.update(gain=4.5), "gain"),
    (lambda data: data.update(gain=1), "gain"),
    (lambda data: data["capacitors"].update(cf_units=6.5), "capacitors.cf_units"),
    (lambda data: data["assumptions"].update(cascode_ratio=1.0), "assumptions.cascode_ratio"),
    (lambda data: data["capacitors"].update(unit_side=[12.0, 4.0]), "capacitors.unit_side"),
    (lambda data: data["capacitors"].update(side_step=0.0), "capacitors.side_step"),
    (lambda data: data["ota"]["pair"].update(gm_id=[20.0, 10.0]), "ota.pair.gm_id"),
    (lambda data: data["ota"]["pair"].update(gm_id=[10.0, 10.0]), "ota.pair.gm_id"),
    (lambda data: data["corners"][1].update(name="tt"), "corners[1].name"),
    (lambda data: data["corners"][0].update(cap="max"), "corners[0].cap"),
    (lambda data: data["settling"].update(accuracy=1.0), "settling.accuracy"),
])
def test_inconsistent(write, change, field):
    def unlocked(data):
        data["lock"] = None
        change(data)

    fails(write(unlocked), f": {field}: ")


# lock

@pytest.mark.parametrize("change, words", [
    (lambda data: corner(data, "ss_hot").update(vdd=3.1), ("corners.ss_hot.vdd", "3.1", "3.0")),
    (lambda data: corner(data, "tt").update(cap="bcs"), ("corners.tt.cap", "'bcs'", "'typ'")),
    (lambda data: corner(data, "fs_cold").update(process="sf"), ("corners.fs_cold.process",)),
    (lambda data: data["corners"].remove(corner(data, "sf_hot")), ("corners:", "sf_hot", "missing")),
    (lambda data: data["corners"].append({"name": "tt_cold", "process": "tt", "vdd": 3.3,
                                          "temperature": -40, "cap": "typ"}), ("corners.tt_cold", "not in")),
])
def test_corners_differ_from_lock(write, change, words):
    fails(write(change), *words)


def test_corner_order_is_free(write):
    assert len(Spec.load(write(lambda data: data["corners"].reverse())).corners) == 9


def test_wrong_kit_against_lock(write):
    fails(write(lambda data: data.update(kit="nokit")), "kit:", "nokit")


def test_wrong_kit_without_lock_loads(write):
    def change(data):
        data.update(kit="nokit", lock=None)

    spec = Spec.load(write(change))
    assert spec.kit == "nokit"
    assert spec.lock is None


def test_missing_lock_file(write, tmp_path):
    fails(write(lambda data: data.update(lock=str(tmp_path / "absent.toml"))), "lock:", "does not exist")


def test_garbled_lock_file(write, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = "tt"\n')
    fails(write(lambda data: data.update(lock=str(garbled))), "lock:", "not valid TOML")


# replace

def test_replace_makes_a_checked_copy():
    spec = Spec.load(SPEC)
    changed = spec.replace(noise_aim=140e-6)
    assert changed.noise_aim == 140e-6
    assert spec.noise_aim == 130e-6
    assert changed.corners == spec.corners


@pytest.mark.parametrize("changes, field", [
    ({"settling_time": 41e-9}, "settling.time"),
    ({"gain": 2.5}, "gain"),
    ({"vdd": 3.3}, "vdd"),
    ({"kit": "nokit"}, "kit"),
])
def test_replace_with_bad_value(changes, field):
    with pytest.raises(SpecError, match=f"mdac.yaml: {field}: "):
        Spec.load(SPEC).replace(**changes)


# quantities

@pytest.mark.parametrize("text, value", [
    ("0.5p", 0.5e-12), ("10e6", 10e6), ("5e-4", 5e-4), ("37n", 37e-9), ("10u", 10e-6),
    ("1.2k", 1.2e3), ("3M", 3e6), ("3m", 3e-3), ("4", 4.0), ("2f", 2e-15), ("1.5G", 1.5e9),
    ("-40", -40.0), (".5", 0.5),
])
def test_parse_quantity(text, value):
    assert math.isclose(parse_quantity(text), value, rel_tol=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "nan", "inf", "-inf", "1e999", "4x", "10 u", "5meg", "1.2K", "3V", "1e", None])
def test_parse_quantity_refuses(text):
    with pytest.raises(SpecError):
        parse_quantity(text)
