import subprocess
import sys

import pytest

from conftest import ROOT, header, run_command, script_environment
import headroom
import kit

CASES = ROOT / "tests" / "cases" / "headroom"
SCRIPT = ROOT / "benches" / "headroom.py"


def fingers(case):
    return headroom.branch_fingers(headroom.read_ota((CASES / case).read_text()))


def run_script(netlist, folder):
    run, figures = run_command(SCRIPT, netlist, folder, header())
    return run, {name: values[-1] for name, values in figures.items()}


def test_extracted_fingers_found_in_either_order():
    found = fingers("extracted.spice")
    assert {role: [device[0] for device in devices] for role, devices in found.items()} == {
        "m5": ["x0", "x1"], "m7": ["x3", "x4"], "m11": ["x5"], "m9": ["x6", "x7", "x8"]}
    assert sum(device[4] for device in found["m9"]) == 30


@pytest.mark.parametrize("case, message", [
    ("no_cascode.spice", "gate on vboost"),
    ("garbled.spice", "line 4"),
    ("hierarchical.spice", "not flat"),
    ("no_ota.spice", "no subcircuit ota"),
])
def test_broken_netlist_fails(case, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        fingers(case)


@pytest.mark.parametrize("order", [(0.12, 0.15), (0.15, 0.12)])
def test_least_margin_over_fingers(order):
    devices = [("x1", "sg13_hv_nmos"), ("x2", "sg13_hv_nmos")]
    values = {}
    for (name, model), vds in zip(devices, order):
        values[headroom.probe(name, model, "vds")] = -vds
        values[headroom.probe(name, model, "vdss")] = 0.13
    margin, vds, vdsat, name = headroom.least_margin(devices, values)
    assert margin == pytest.approx(-0.01)
    assert (vds, name) == (0.12, devices[order.index(0.12)][0])


def test_bench_without_servo_fails(tmp_path):
    deck = tmp_path / "ota_ac.sp"
    deck.write_text("* no servo\nxdut vdd vss ibias vinp vinn vout ota\n.control\nop\n.endc\n.end\n")
    with pytest.raises(headroom.HeadroomError, match="no servo source vlevel"):
        headroom.ota_ac_circuit(deck)


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in script_environment().items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0 and "SIGNOFF_HEADER is not set" in run.stderr


def test_output_not_held_fails(ota_netlist, tmp_path):
    # a 1 ohm path to ground keeps vout far from 0.3 V
    text = ota_netlist.read_text().replace(".ends", "rground vout vss 1\n.ends")
    netlist = tmp_path / "grounded.spice"
    netlist.write_text(text)
    run, figures = run_script(netlist, tmp_path)
    assert run.returncode != 0 and "servo left vout" in run.stderr
    assert figures == {}


def test_against_operating_point(ota_netlist, tmp_path):
    run, figures = run_script(ota_netlist, tmp_path / "bench")
    assert run.returncode == 0, run.stderr

    # the same point from node voltages, and the saturation voltage by hand as 2 ID / gm
    deck = tmp_path / "check.sp"
    deck.write_text(header() + f""".include {ota_netlist}
{headroom.ota_ac_circuit()}
.control
alter vlevel dc = 0.6
op
print v(vout) v(xdut.fb) v(xdut.pb)
print @n.xdut.xm5.nsg13_hv_nmos[ids] @n.xdut.xm5.nsg13_hv_nmos[gm]
.endc
.end
""")
    values = kit.printed(kit.run(deck, tmp_path))
    vout, fb, pb = values["v(vout)"], values["v(xdut.fb)"], values["v(xdut.pb)"]
    assert figures["vout_op"] == pytest.approx(vout, abs=1e-6)
    assert figures["m5_vds_mv"] == pytest.approx(fb * 1e3, abs=0.05)
    assert figures["m7_vds_mv"] == pytest.approx((vout - fb) * 1e3, abs=0.05)
    assert figures["m11_vds_mv"] == pytest.approx((pb - vout) * 1e3, abs=0.05)
    assert figures["m9_vds_mv"] == pytest.approx((3.3 - pb) * 1e3, abs=0.05)
    by_hand = 2 * values["@n.xdut.xm5.nsg13_hv_nmos[ids]"] / values["@n.xdut.xm5.nsg13_hv_nmos[gm]"]
    assert figures["m5_vdsat_mv"] == pytest.approx(by_hand * 1e3, rel=0.2)
    assert figures["m5_margin_mv"] == pytest.approx(figures["m5_vds_mv"] - figures["m5_vdsat_mv"], abs=0.02)
