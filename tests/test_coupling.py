import subprocess
import sys
from pathlib import Path

import pytest

import check_coupling
from conftest import script_environment

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "check_coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
SPEC = ROOT / "specs" / "mdac.yaml"
LOCK = ROOT / "signoff" / "mdac.limits.toml"


def run_check(netlist, *arguments):
    return subprocess.run([sys.executable, str(CHECK), str(netlist), *arguments], env=script_environment(),
                          capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def figures(run):
    lines = run.stdout.splitlines()
    assert len(lines) >= 2, run.stdout + run.stderr
    assert lines[0].startswith("coupling: sum-vout ") and lines[1].startswith("information: sum-ns ")
    return lines[0], lines[1]


def passes(netlist, *arguments):
    run = run_check(netlist, *arguments)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines()[2:] == ["check_coupling: PASS"]
    return figures(run)


def fails(netlist, message, *arguments):
    run = run_check(netlist, *arguments)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "PASS" not in run.stdout + run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("check_coupling: FAIL: ") and message in lines[0], run.stderr
    return run


def femto(value):
    return f"{value * 1e15:.4f} fF"


def test_pass_case_by_hand():
    # the values listed in the pass case
    output = 3.1e-17
    feedback = 6.2e-17 + 4.0e-17
    sample = 2.5e-16 + 5.0e-17
    total = output + feedback
    imbalance = feedback - sample * 6 / 18
    assert femto(total) == "0.1330 fF" and femto(imbalance) == "0.0020 fF"

    coupling, information = passes(CASES / "pass.spice")
    assert coupling == (f"coupling: sum-vout {femto(output)}, sum-nf {femto(feedback)}, total {femto(total)} "
                        "(at most 0.2 fF)")
    assert information == (f"information: sum-ns {femto(sample)}, imbalance sum-nf - sum-ns * 6/18 = "
                           f"{femto(imbalance)} (not gated)")


def test_sum_to_ns_is_not_gated():
    # 0.3 fF from sum to ns is above the budget, and the case still passes
    _, information = passes(CASES / "pass.spice")
    assert "sum-ns 0.3000 fF" in information


def test_just_past_the_budget():
    run = fails(CASES / "over.spice", "total 0.2001 fF is above 0.2 fF")
    coupling, _ = figures(run)
    assert coupling == "coupling: sum-vout 0.1201 fF, sum-nf 0.0800 fF, total 0.2001 fF (at most 0.2 fF)"


def test_just_inside_the_budget():
    coupling, information = passes(CASES / "under.spice")
    assert coupling == "coupling: sum-vout 0.0800 fF, sum-nf 0.1199 fF, total 0.1999 fF (at most 0.2 fF)"
    assert information.endswith("= -0.0001 fF (not gated)")


def test_both_node_orders_count():
    coupling, information = passes(CASES / "orders.spice")
    assert coupling.startswith("coupling: sum-vout 0.0700 fF, sum-nf 0.0500 fF, total 0.1200 fF")
    assert "sum-ns 0.1500 fF" in information


def test_suffixed_values():
    coupling, information = passes(CASES / "suffixes.spice")
    assert coupling.startswith("coupling: sum-vout 0.0500 fF, sum-nf 0.0600 fF, total 0.1100 fF")
    assert "sum-ns 0.3000 fF" in information


def test_continuation_line_is_joined():
    coupling, _ = passes(CASES / "continued.spice")
    assert coupling.startswith("coupling: sum-vout 0.0400 fF, sum-nf 0.1020 fF")


def test_extracted_stage_case_of_the_benches():
    coupling, information = passes(ROOT / "tests" / "cases" / "stage" / "extracted.spice")
    assert coupling.startswith("coupling: sum-vout 0.1200 fF, sum-nf 0.0400 fF, total 0.1600 fF")
    assert "sum-ns 0.0000 fF" in information


@pytest.mark.parametrize("case, message", [
    ("no_sum", "no_sum.spice: subcircuit mdac has no net sum"),
    ("no_nf", "no_nf.spice: subcircuit mdac has no net nf"),
    ("no_vout", "no_vout.spice: subcircuit mdac has no net vout"),
    ("split_sum", "subcircuit mdac has a net xota_vinn beside sum"),
    ("no_mdac", "no_mdac.spice: no subcircuit mdac"),
    ("missing_value", "line 36: cw1 needs 2 nodes and a value"),
    ("extra_field", "line 36: cw1 needs 2 nodes and a value"),
    ("bad_value", "line 36: cw1: cannot read the capacitance '6.2e-17x'"),
    ("negative", "line 36: cw1 has a negative capacitance -6.2e-17"),
    ("infinite", "line 36: cw1: capacitance '6.2e400' is not finite"),
    ("exponent_and_scale", "line 36: cw1: capacitance '6.2e-17f' has both an exponent and a scale factor"),
    ("parameter", "line 36: cw1 has parameters (m=2)"),
    ("dangling", "line 2: continuation with nothing to continue"),
])
def test_bad_netlist_fails(case, message):
    fails(CASES / f"{case}.spice", message)


def test_missing_netlist(tmp_path):
    fails(tmp_path / "absent.spice", "absent.spice: no such file")


def spec_copy(folder, coupling):
    text = SPEC.read_text()
    for old, new in (("lock: ../signoff/mdac.limits.toml", f"lock: {LOCK}"),
                     ("coupling: 0.2e-15", f"coupling: {coupling}")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "mdac.yaml"
    path.write_text(text)
    return path


def test_budget_is_read_from_the_spec(tmp_path):
    run = fails(CASES / "pass.spice", "total 0.1330 fF is above 0.1 fF", "--spec", str(spec_copy(tmp_path, "0.1e-15")))
    assert figures(run)[0].endswith("(at most 0.1 fF)")


def test_missing_spec(tmp_path):
    fails(CASES / "pass.spice", "absent.yaml: no such file", "--spec", str(tmp_path / "absent.yaml"))


def test_no_argument():
    run = subprocess.run([sys.executable, str(CHECK)], env=script_environment(), capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode != 0 and "usage" in run.stderr


@pytest.mark.parametrize("text, value", [
    ("1.5e-16", 1.5e-16),
    ("150a", 1.5e-16),
    ("0.15f", 1.5e-16),
    ("0.15fF", 1.5e-16),
    ("1.5p", 1.5e-12),
    ("2n", 2e-9),
    ("3u", 3e-6),
    ("4m", 4e-3),
    ("4M", 4e-3),
    ("5meg", 5e6),
    ("6k", 6e3),
    (".5", 0.5),
])
def test_capacitance_values(text, value):
    assert check_coupling.parse_capacitance(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "1.5mil", "1e-16f", "1e400", "nan", "inf", "1,5f"])
def test_unreadable_capacitance_values(text):
    with pytest.raises(check_coupling.CouplingError):
        check_coupling.parse_capacitance(text)
