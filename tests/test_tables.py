import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from namset import cli
from namset import tables as T
from namset.kit import Kit, KitError
from namset.spice import Job, Result, RunFolder, SpiceError

CASES = Path(__file__).resolve().parent / "cases" / "tables"
SLICE = CASES / "nmos-tt-27C-slice.npz"


@pytest.fixture(scope="module")
def table():
    return T.read_table(SLICE)


def direct_operating_point(folder, device, l, vgs, vds, vsb, corner="tt", temperature=27):
    """The same device simulated alone at one bias, per um of width like the tables."""
    kit = Kit()
    sign = T.DEVICES[device]
    name = f"@n.x1.n{device}"
    deck = f"""* {device} alone at one bias
.lib {kit.corner_library} mos_{corner}
.temp {temperature}
vg g 0 {sign * vgs}
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
x1 d g 0 b {device} w=20u l={l}u ng=2
.control
alter vg acmag=1
ac lin 1 1k 1k
let cgg_ac = -imag(i(vg))/(2*pi*1e3)
print cgg_ac
alter vg acmag=0
alter vd acmag=1
ac lin 1 1k 1k
let cgd_ac = imag(i(vg))/(2*pi*1e3)
print cgd_ac
print {' '.join(f'{name}[{item}]' for item in T.OUTPUTS)}
.endc
.end
"""
    printed = RunFolder(folder, kit).run(Job("direct", deck)).printed

    def value(item):
        return printed[f"{name}[{item}]".lower()]

    width = 20.0
    return {
        "id": value("ids") / width, "gm": value("gm") / width, "gds": value("gds") / width,
        "gmb": value("gmb") / width, "cgg": printed["cgg_ac"] / width,
        "cgs": (value("cgs") + value("cgsol")) / width, "cgd": printed["cgd_ac"] / width,
        "cdd": (value("cdd") + value("cgdol") + value("cjd")) / width,
        "sid": value("sid") / width, "sfl": value("sfl") / width,
        "vth": value("vth"), "vdsat": value("vdss"),
    }


# lookup

@pytest.mark.parametrize("device, point", [
    ("sg13_hv_nmos", (0.53, 0.8437, 0.2712, 0.5)),
    ("sg13_hv_pmos", (0.53, 0.9437, 0.2712, 0.5)),
])
def test_off_grid_lookup_matches_a_direct_operating_point(tmp_path, device, point):
    table = T.read_table(CASES / f"{device[-4:]}-tt-27C-slice.npz")
    for axis, value in zip(table.axes, point):
        assert np.min(np.abs(axis - value)) > 1e-3
    looked = table.point(*point)
    direct = direct_operating_point(tmp_path, device, *point)
    for name in T.QUANTITIES:
        assert looked[name] == pytest.approx(direct[name], rel=0.02), name


def test_noise_densities_match_a_noise_analysis(table, tmp_path):
    kit = Kit()
    l, vgs, vds, vsb = 0.53, 0.8437, 0.2712, 0.5
    deck = f"""* drain current noise of one device, read as a voltage through a 1 V/A transresistance
.lib {kit.corner_library} mos_tt
.temp 27
vg g 0 {vgs} ac 1
vd d 0 {vds}
vb b 0 {-vsb}
vsense d inner 0
x1 inner g 0 b sg13_hv_nmos w=20u l={l}u ng=2
h1 out 0 vsense 1
rload out 0 1e12
.control
noise v(out) vg dec 1 10 1e9
setplot noise1
let density = onoise_spectrum^2
print density[0] density[8]
.endc
.end
"""
    printed = RunFolder(tmp_path, kit).run(Job("noise", deck)).printed
    density = [printed["density[0]"], printed["density[8]"]]
    looked = table.point(l, vgs, vds, vsb)
    # at 1 GHz the gate and access resistances add about 4 % of thermal noise
    assert looked["sid"] * 20 == pytest.approx(density[1], rel=0.06)
    assert (looked["sid"] + looked["sfl"] / 10) * 20 == pytest.approx(density[0], rel=0.02)


def test_grid_point_returns_the_stored_value(table):
    for indices in [(0, 0, 0, 0), (1, 2, 3, 1), (3, 4, 4, 3), (2, 1, 0, 2)]:
        point = [axis[index] for axis, index in zip(table.axes, indices)]
        for name in T.QUANTITIES:
            assert table.lookup(name, *point) == pytest.approx(table.stored(name, *indices), rel=1e-12)


def test_lookup_takes_arrays(table):
    vgs = np.array([0.81, 0.83, 0.87])
    found = table.lookup("gm", 0.6, vgs, 0.3, 0.4)
    assert found.shape == (3,)
    assert found[1] == pytest.approx(table.lookup("gm", 0.6, 0.83, 0.3, 0.4), rel=1e-12)


@pytest.mark.parametrize("point, name", [
    ((0.499, 0.85, 0.3, 0.4), "l"),
    ((0.701, 0.85, 0.3, 0.4), "l"),
    ((0.6, 0.799, 0.3, 0.4), "vgs"),
    ((0.6, 0.85, 0.326, 0.4), "vds"),
    ((0.6, 0.85, 0.3, 0.199), "vsb"),
])
def test_lookup_just_outside_the_grid_fails(table, point, name):
    with pytest.raises(T.TableError, match=f"{re.escape(str(SLICE))}: {name} = "):
        table.lookup("id", *point)


def test_lookup_at_the_grid_edge_is_allowed(table):
    assert table.lookup("id", 0.5, 0.8, 0.225, 0.2) == pytest.approx(table.stored("id", 0, 0, 0, 0), rel=1e-12)


def test_unknown_quantity_fails(table):
    with pytest.raises(T.TableError, match="holds no fmax"):
        table.lookup("fmax", 0.6, 0.85, 0.3, 0.4)


# gm/ID view

def test_gm_id_view_is_consistent(table):
    found = table.gmid(13.0, 0.6, 0.3, 0.4)
    assert found["gm"] / found["id"] == pytest.approx(13.0, rel=1e-6)
    assert table.axes[1][0] < found["vgs"] < table.axes[1][-1]
    assert found["id"] == pytest.approx(table.lookup("id", 0.6, found["vgs"], 0.3, 0.4), rel=1e-12)
    assert found["ft"] == pytest.approx(found["gm"] / (2 * math.pi * found["cgg"]), rel=1e-12)
    assert found["gm_gds"] == pytest.approx(found["gm"] / found["gds"], rel=1e-12)


def test_gm_id_view_matches_a_direct_operating_point(table, tmp_path):
    found = table.gmid(13.0, 0.55, 0.275, 0.6)
    direct = direct_operating_point(tmp_path, "sg13_hv_nmos", 0.55, found["vgs"], 0.275, 0.6)
    assert direct["gm"] / direct["id"] == pytest.approx(13.0, rel=0.02)
    assert direct["id"] == pytest.approx(found["id"], rel=0.02)
    fastest = direct["gm"] / (2 * math.pi * direct["cgg"])
    assert found["ft"] == pytest.approx(fastest, rel=0.02)


def test_gm_id_just_outside_the_range_fails(table):
    vgs = table.axes[1]
    ratio = table.lookup("gm", 0.6, vgs, 0.3, 0.4) / table.lookup("id", 0.6, vgs, 0.3, 0.4)
    table.gmid(ratio.max(), 0.6, 0.3, 0.4)
    table.gmid(ratio.min(), 0.6, 0.3, 0.4)
    for outside in (ratio.max() * 1.001, ratio.min() * 0.999):
        with pytest.raises(T.TableError, match="is outside"):
            table.gmid(outside, 0.6, 0.3, 0.4)


def synthetic_table(ratio):
    """gm equal to the given gm/ID along VGS, and id, gds and cgg of 1 everywhere."""
    vgs = [0.1 * index for index in range(len(ratio))]
    grid = {"l": [1.0, 2.0, 3.0, 4.0], "vgs": vgs, "vds": [0.1, 0.2, 0.3, 0.4], "vsb": [0.0, 0.2, 0.4, 0.6]}
    shape = (4, 4, len(vgs), 4, 4)
    data = np.ones(shape)
    data[1] = np.asarray(ratio, dtype=float)[None, :, None, None]
    header = {"grid": grid, "quantities": ["id", "gm", "gds", "cgg"]}
    return T.Table(Path("synthetic.npz"), header, data)


def test_gm_id_view_takes_the_falling_side_of_the_peak():
    rising_then_falling = synthetic_table([5, 10, 20, 25, 20, 15, 10, 8, 6, 5, 4])
    assert rising_then_falling.gmid(15.0, 2.0, 0.2, 0.2)["vgs"] == pytest.approx(0.5, abs=1e-9)
    falling = synthetic_table([25, 20, 15, 10, 8, 6, 5, 4, 3, 2, 1])
    assert falling.gmid(15.0, 2.0, 0.2, 0.2)["vgs"] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(T.TableError, match="synthetic.npz: gm/ID = 26 /V is outside"):
        rising_then_falling.gmid(26.0, 2.0, 0.2, 0.2)


def sweep_result(plots, printed):
    return Result(Job("case", "", (), ("sg13_hv_nmos", "tt", 27, 0)), plots, printed)


def test_sweep_on_another_grid_is_an_error():
    short = {"v(g)": np.zeros(10), "v(d)": np.zeros(10)}
    with pytest.raises(SpiceError, match=r"case: vds0\.raw holds 10 points of v\(g\)"):
        T.sweep_values(sweep_result({"vds0.raw": short}, {}))


def test_sweep_without_device_values_is_an_error():
    grid = T.standard_grid()
    vds = T.sweep_points(*T.VDS_SWEEPS[0])
    plots = {"vds0.raw": {"v(g)": np.tile(grid["vgs"], len(vds)), "v(d)": np.repeat(vds, len(grid["vgs"]))}}
    with pytest.raises(SpiceError, match="case: ngspice gave no"):
        T.sweep_values(sweep_result(plots, {"cgb0": 1e-16}))


# sweep

def test_fresh_sweep_agrees_with_the_committed_slice(table, tmp_path):
    assert cli.main(["tables", "--devices", "sg13_hv_nmos", "--corners", "tt", "--temperatures", "27",
                     "--out", str(tmp_path), "--jobs", "2"]) == 0
    fresh = T.Tables(tmp_path).get("sg13_hv_nmos", "tt", 27)
    assert T.Tables(tmp_path).check(["sg13_hv_nmos"], ["tt"], [27])[0].path == fresh.path
    with pytest.raises(T.TableError, match=r"sg13_hv_nmos-tt-85C\.npz: no such table"):
        T.Tables(tmp_path).check(["sg13_hv_nmos"], ["tt"], [27, 85])
    assert fresh.header["grid"] == T.standard_grid()
    assert not (tmp_path / ".runs").exists()
    picks = [np.searchsorted(whole, part) for whole, part in zip(fresh.axes, table.axes)]
    for whole, part, pick in zip(fresh.axes, table.axes, picks):
        assert np.array_equal(whole[pick], part)
    values = fresh.data[np.ix_(np.arange(len(fresh.quantities)), *picks)]
    assert np.allclose(values, table.data, rtol=1e-6, atol=0)
    for key in ("device", "kit", "library", "section", "corner", "temperature", "models_sha256", "ngspice",
                "width_um", "fingers", "quantities", "units"):
        assert fresh.header[key] == table.header[key], key


def fake_kit(root, spiceinit):
    ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    ngspice.mkdir(parents=True)
    real = Kit()
    (ngspice / "models").symlink_to(real.models)
    (ngspice / "osdi").symlink_to(real.ngspice / "osdi")
    (ngspice / ".spiceinit").write_text(spiceinit)
    return Kit(root=root)


def test_failed_sweep_leaves_no_table(tmp_path):
    # a .spiceinit that loads no psp103 model, so every deck fails
    kit = fake_kit(tmp_path / "pdk", "* no models\n")
    out = tmp_path / "tables"
    with pytest.raises(SpiceError, match=r"sg13_hv_nmos-tt-27C-vsb\d\.sp"):
        T.build(["sg13_hv_nmos"], ["tt"], [27], out, kit, workers=2, progress=lambda text: None)
    assert not list(out.glob("*.npz")) and not list(out.glob(".*.part"))


# errors

def test_unknown_device_names_the_model_file(tmp_path):
    with pytest.raises(KitError, match=r"sg13g2_moshv_mod\.lib has no subcircuit sg13_hv_nokit"):
        T.build(["sg13_hv_nokit"], ["tt"], [27], tmp_path)
    with pytest.raises(KitError, match=r"sg13g2_moshv_mod\.lib"):
        T.Tables(tmp_path).get("sg13_hv_nokit", "tt", 27)
    assert not list(tmp_path.iterdir())


def test_unknown_corner_names_the_corner_library(tmp_path):
    with pytest.raises(KitError, match=r"cornerMOShv\.lib has no section mos_nokit"):
        T.build(["sg13_hv_nmos"], ["nokit"], [27], tmp_path)
    with pytest.raises(KitError, match=r"cornerMOShv\.lib has no section mos_nokit"):
        T.Tables(tmp_path).get("sg13_hv_nmos", "nokit", 27)
    assert not list(tmp_path.iterdir())


def test_unknown_kit_names_the_missing_file():
    with pytest.raises(KitError, match=r"nokit/libs\.tech/ngspice/\.spiceinit does not exist"):
        Kit("nokit")


def test_command_reports_an_unknown_corner(tmp_path, capsys):
    assert cli.main(["tables", "--corners", "nokit", "--out", str(tmp_path)]) == 1
    assert "cornerMOShv.lib has no section mos_nokit" in capsys.readouterr().err


def test_missing_table_names_the_file(tmp_path):
    path = tmp_path / "sg13_hv_pmos-ss-85C.npz"
    with pytest.raises(T.TableError, match=f"{re.escape(str(path))}: no such table"):
        T.Tables(tmp_path).get("sg13_hv_pmos", "ss", 85)


@pytest.mark.parametrize("case, message", [
    ("truncated", "truncated or garbled table"),
    ("no-data", "truncated or garbled table"),
    ("garbled-header", "garbled header"),
    ("changed-data", "data do not match the header's checksum"),
])
def test_broken_table_names_the_file(case, message):
    path = CASES / f"{case}.npz"
    with pytest.raises(T.TableError, match=f"{re.escape(str(path))}: {message}"):
        T.read_table(path)


@pytest.mark.parametrize("case, name, message", [
    ("nmos-tt-27C-slice", "sg13_hv_nmos-tt-85C.npz", "header temperature is 27, expected 85"),
    ("nmos-tt-27C-slice", "sg13_hv_nmos-ss-27C.npz", "header section is mos_tt, expected 'mos_ss'"),
    ("nmos-tt-27C-slice", "sg13_hv_pmos-tt-27C.npz", "header device is sg13_hv_nmos, expected 'sg13_hv_pmos'"),
    ("other-models", "sg13_hv_nmos-tt-27C.npz", "header models_sha256 is 0000"),
    ("nmos-tt-27C-slice", "sg13_hv_nmos-tt-27C.npz", "header grid is .*expected the standard grid"),
])
def test_header_that_does_not_match_names_the_file(tmp_path, case, name, message):
    shutil.copy(CASES / f"{case}.npz", tmp_path / name)
    device, corner, temperature = name[:-len(".npz")].split("-")
    with pytest.raises(T.TableError, match=f"{re.escape(str(tmp_path / name))}: {message}"):
        T.Tables(tmp_path).get(device, corner, int(temperature[:-1].replace("m", "-")))


def test_write_leaves_no_partial_file(tmp_path, table):
    header = dict(table.header)
    del header["command"]
    with pytest.raises(T.TableError, match="header lacks command"):
        T.write_table(tmp_path / "table.npz", header, table.data)
    assert not list(tmp_path.iterdir())


def test_table_names():
    assert T.table_name("sg13_hv_pmos", "fs", -40) == "sg13_hv_pmos-fs-m40C.npz"
    assert len(T.standard_grid()["vds"]) == 19 + 5 + 8
    assert T.standard_grid()["vds"][:3] == [0.05, 0.075, 0.1]
    assert T.standard_grid()["vds"][18] == 0.5


# storage and the vectorised lookup

def dense_table(tmp_path, data, quantities=("id", "gm")):
    grid = {"l": [1.0, 2.0, 3.0, 4.0, 5.0], "vgs": [0.1 * index for index in range(6)],
            "vds": [0.1, 0.2, 0.3, 0.4], "vsb": [0.0, 0.2, 0.4, 0.6, 0.8]}
    header = {key: "case" for key in T.HEADER_KEYS}
    header.update(format=T.FORMAT, grid=grid, quantities=list(quantities), units={}, command="test")
    return T.read_table(T.write_table(tmp_path / "case.npz", header, data))


def test_storage_keeps_values_within_its_error_bound(tmp_path):
    rng = np.random.default_rng(7)
    shape = (2, 5, 6, 4, 5)
    data = np.exp(rng.uniform(-150, -5, shape))
    data[1] = np.exp(rng.uniform(-80, -5, shape[1:])) * np.where(rng.uniform(size=shape[1:]) < 0.2, -1.0, 1.0)
    table = dense_table(tmp_path, data)
    assert table.logarithmic == {"id"}
    assert np.max(np.abs(table.data / data - 1)) < T.STORAGE_ERROR
    assert table.stored("id", 4, 5, 3, 4) == pytest.approx(data[0, 4, 5, 3, 4], rel=T.STORAGE_ERROR)


def test_storage_refuses_what_float32_would_lose(tmp_path):
    data = np.ones((2, 5, 6, 4, 5))
    data[1, 0, 0, 0, 0] = -1.0
    data[1, 2, 3, 1, 1] = 1e-39
    with pytest.raises(T.TableError, match="gm changes sign and holds magnitudes down to 1e-39"):
        dense_table(tmp_path, data)
    data[1, 2, 3, 1, 1] = 1.2e-38
    assert dense_table(tmp_path, data).stored("gm", 2, 3, 1, 1) == pytest.approx(1.2e-38, rel=1e-6)


def test_chunks_are_decoded_when_a_lookup_reaches_them(table):
    fresh = T.read_table(SLICE)
    assert not fresh._ready.any()
    fresh.lookup("id", 0.6, 0.85, 0.3, 0.4)
    assert fresh._ready.sum() == 16
    assert fresh.lookup("id", 0.6, 0.85, 0.3, 0.4) == table.lookup("id", 0.6, 0.85, 0.3, 0.4)


@pytest.mark.parametrize("point", [
    (0.53, 0.8437, 0.2712, 0.5),
    (0.5, 0.8, 0.225, 0.2),
    (0.7, 0.9, 0.325, 0.8),
    (0.61, 0.9, 0.25, 0.31),
])
def test_vectorised_lookup_matches_the_scalar_one(table, point):
    many = table.points(*([value, value] for value in point))
    one = table.point(*point)
    for name in T.QUANTITIES:
        assert many[name].shape == (2,)
        assert many[name][1] == pytest.approx(one[name], rel=1e-12), name
        assert table.lookup(name, *point) == pytest.approx(one[name], rel=1e-12), name


def test_vectorised_lookup_refuses_a_point_outside_the_grid(table):
    with pytest.raises(T.TableError, match="vgs = 0.901 is outside"):
        table.points([0.6, 0.6], [0.85, 0.901], [0.3, 0.3], [0.4, 0.4])
    with pytest.raises(T.TableError, match="l = 0.499 is outside"):
        table.points([0.499], [0.85], [0.3], [0.4])


def test_vectorised_lookup_takes_the_sign_of_each_stencil(tmp_path):
    data = np.ones((2, 5, 6, 4, 5))
    data[1, :, :2] = -1.0
    table = dense_table(tmp_path, data)
    assert table.logarithmic == {"id"}
    found = table.points([2.0, 2.0], [0.05, 0.45], [0.2, 0.2], [0.2, 0.2])
    assert found["gm"][1] == pytest.approx(1.0, rel=1e-12)
    assert found["gm"][0] == pytest.approx(table.lookup("gm", 2.0, 0.05, 0.2, 0.2), rel=1e-12)
    assert found["gm"][0] < 0


def test_table_of_the_older_format_is_refused(tmp_path):
    path = tmp_path / "old.npz"
    header = {key: "case" for key in T.HEADER_KEYS}
    header.update(format="namset-table/1", grid={"l": [1.0], "vgs": [0.0], "vds": [0.1], "vsb": [0.0]},
                  quantities=["id"], shape=[1, 1, 1, 1, 1])
    np.savez(path, header=np.array(json.dumps(header)), data=np.ones((1, 1, 1, 1, 1)))
    with pytest.raises(T.TableError, match="format 'namset-table/1', expected 'namset-table/2'"):
        T.read_table(path)


# root finder of the lookups

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_solve_finds_a_root_rising_or_falling(sign):
    found = T.solve(lambda x: sign * (x ** 3 - 2.0), 1.0, 2.0, tolerance=1e-12)
    assert found == pytest.approx(2.0 ** (1 / 3), abs=1e-11)


def test_solve_takes_the_end_values_it_is_given():
    calls = []

    def rising(x):
        calls.append(x)
        return x - 0.3

    assert T.solve(rising, 0.0, 1.0, low_value=-0.3, high_value=0.7) == pytest.approx(0.3, abs=1e-9)
    assert 0.0 not in calls and 1.0 not in calls


def test_solve_refuses_a_range_without_a_sign_change():
    with pytest.raises(ValueError, match="no sign change between 1 and 2"):
        T.solve(lambda x: x, 1.0, 2.0)


def test_solve_refuses_to_end_unconverged():
    with pytest.raises(ValueError, match="in 3 steps"):
        T.solve(lambda x: math.tanh(50 * (x - 0.77)), 0.0, 1.0, tolerance=1e-15, count=3)
