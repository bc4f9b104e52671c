from pathlib import Path

import pytest

import layout_term

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases" / "layout_term"
HEADER = "row,where,value,unit,netlist\n"


def test_term_is_extracted_less_schematic(capsys):
    assert layout_term.main([str(CASES / "extracted.csv"), str(CASES / "schematic.csv")]) == 0
    output = capsys.readouterr().out
    # -0.0312 % extracted against -0.01975 % on the schematic
    assert "layout_term_pct = -0.01145" in output.splitlines()[-1]


def test_files_in_the_wrong_order_fail(capsys):
    assert layout_term.main([str(CASES / "schematic.csv"), str(CASES / "extracted.csv")]) == 1
    assert "schematic netlist, not the layout one" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [
    (None, "cannot read"),
    ("row,where,value\ngain_error,tt,-0.02\n", "header"),
    (HEADER + "gain_error,ss_hot,-0.02,%,layout\n", "no gain_error at tt"),
    (HEADER + "gain_error,tt,-0.02,%,layout\ngain_error,tt,-0.03,%,layout\n", "2 gain_error rows"),
    (HEADER + "gain_error,tt,x,%,layout\n", "not a number"),
    (HEADER + "gain_error,tt,nan,%,layout\n", "is nan"),
    (HEADER + "gain_error,tt,-0.02,ppm,layout\n", "not %"),
])
def test_missing_or_garbled_figure_fails(body, message, tmp_path):
    path = tmp_path / "values.csv"
    if body is not None:
        path.write_text(body)
    with pytest.raises(layout_term.TermError, match=message):
        layout_term.read_figure(path, "layout")
