import pytest

from conftest import ROOT, table_folder
import kit
from namset.kit import Kit
from namset.tables import Tables
import switch_study

HIERARCHICAL = (ROOT / "tests" / "cases" / "stage" / "hierarchical.spice").read_text()


def test_only_the_switches_are_resized(mdac_netlist):
    text = mdac_netlist.read_text()
    changed = switch_study.resized(text, 3, 7)
    before, after = text.splitlines(), changed.splitlines()
    differ = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(differ) == 6
    widths = {new.split()[0].lower(): new.split("w=")[1].split()[0] for _, new in differ}
    assert widths == {"xmsum": "3u", "xmins": "7u", "xminf": "7u", "xmdac": "7u", "xmfb": "7u", "xmrst": "7u"}


def test_missing_switch_fails():
    with pytest.raises(switch_study.StudyError, match="0 instances xminf"):
        switch_study.resized(HIERARCHICAL, 2, 10)


def test_unknown_corner_fails():
    with pytest.raises(switch_study.StudyError, match="no corner nokit_hot"):
        switch_study.corner_header("nokit_hot", Kit())


def test_feedback_switch_resistance_against_the_tables(tmp_path):
    # the study's 1 mV operating point against the ss 85 C table, whose gds starts at 50 mV across the
    # channel; it falls linearly with vds in the triode region, so it is carried back to zero
    process_kit = Kit()
    header = switch_study.corner_header("ss_hot", process_kit)
    deck = switch_study.RESISTANCE.format(
        header=header, sources="vs s 0 1.5\nvd d s 1m\nx d g s 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
        prints="let ron = 1m / abs(i(vd))\nprint ron")
    (tmp_path / "ron.sp").write_text(deck)
    simulated = kit.printed(kit.run(tmp_path / "ron.sp", tmp_path))["ron"]

    table = Tables(table_folder(), process_kit).get("sg13_hv_nmos", "ss", 85)
    near, far = (table.lookup("gds", 0.45, 1.5, vds, 1.5) for vds in (0.05, 0.075))
    conductance = near + 2 * (near - far)
    print(f"feedback switch at ss_hot: {simulated:.1f} Ohm um by simulation, {1 / conductance:.1f} Ohm um "
          "from the table")
    assert simulated == pytest.approx(1 / conductance, rel=0.05)
