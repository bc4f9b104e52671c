import difflib
import math
import shutil
from pathlib import Path

import pytest

from namset.schematic import SchematicError, read_sizes, write_sizes

ROOT = Path(__file__).resolve().parents[1]
# the OTA as drawn before namset sized it
OTA = ROOT / "tests" / "cases" / "schematic" / "ota_first_cut.sch"
CASES = Path(__file__).resolve().parent / "cases" / "schematic"


@pytest.fixture
def copy(tmp_path):
    return Path(shutil.copy(OTA, tmp_path / "ota.sch"))


def changed_lines(old, new):
    """(line index, old line, new line) of every line difflib finds changed; fails on any other edit."""
    old_lines, new_lines = old.splitlines(keepends=True), new.splitlines(keepends=True)
    changes = []
    for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(None, old_lines, new_lines, autojunk=False).get_opcodes():
        if tag == "equal":
            continue
        assert tag == "replace" and i2 - i1 == j2 - j1 and i1 == j1, (tag, old_lines[i1:i2], new_lines[j1:j2])
        changes += [(i, old_lines[i], new_lines[i]) for i in range(i1, i2)]
    return changes


def line_of(text, instance, attribute):
    """Index of the attribute line in the block of instance in the real schematic."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.endswith("{name=" + instance)))
    return next(i for i in range(start + 1, len(lines)) if lines[i].startswith(attribute + "="))


def test_reads_every_mos_of_the_schematic():
    sizes = read_sizes(OTA)
    assert list(sizes) == [f"M{n}" for n in range(1, 27)]
    assert sizes["M1"] == {"w": 210.0, "l": 0.45, "ng": 20, "model": "sg13_hv_pmos"}
    assert sizes["M18"]["w"] == 19.2


def test_reads_metres_and_quoted_values_and_skips_other_symbols():
    assert read_sizes(CASES / "quoted_metres.sch") == {
        "MA": {"w": 210.0, "l": 0.45, "ng": 4, "model": "sg13_hv_nmos"}}


def test_write_changes_exactly_the_sized_values(copy):
    before = copy.read_text()
    changes = write_sizes(copy, {"M21": {"w": 1.25}, "M1": {"w": 200, "l": 0.5}, "M18": {"ng": 6}})
    assert changes == [("M1", "w", "210u", "200u"), ("M1", "l", "0.45u", "0.5u"),
                       ("M18", "ng", "4", "6"), ("M21", "w", "1.2u", "1.25u")]
    assert changed_lines(before, copy.read_text()) == [
        (line_of(before, "M1", "w"), "w=210u\n", "w=200u\n"),
        (line_of(before, "M1", "l"), "l=0.45u\n", "l=0.5u\n"),
        (line_of(before, "M18", "ng"), "ng=4\n", "ng=6\n"),
        (line_of(before, "M21", "w"), "w=1.2u\n", "w=1.25u\n"),
    ]


def test_write_to_out_leaves_the_source_alone(copy, tmp_path):
    before = copy.read_bytes()
    write_sizes(copy, {"M2": {"l": 0.6}}, out=tmp_path / "sized.sch")
    assert copy.read_bytes() == before
    assert read_sizes(tmp_path / "sized.sch")["M2"]["l"] == 0.6


def test_write_keeps_quotes(tmp_path):
    out = tmp_path / "out.sch"
    write_sizes(CASES / "quoted_metres.sch", {"MA": {"l": 0.5, "ng": 6}}, out=out)
    source = (CASES / "quoted_metres.sch").read_text()
    assert out.read_text() == source.replace('l="0.45u"', 'l="0.5u"').replace('ng="4"', 'ng="6"')


def test_round_trip(copy):
    sizes = {"M5": {"w": 123.4, "l": 0.65, "ng": 12}, "M12": {"w": 15.5}}
    write_sizes(copy, sizes)
    read = read_sizes(copy)
    assert read["M5"] == {"w": 123.4, "l": 0.65, "ng": 12, "model": "sg13_hv_nmos"}
    assert read["M12"]["w"] == 15.5


def test_lengths_are_rounded_to_one_nanometre(copy):
    assert write_sizes(copy, {"M3": {"w": 120.0004, "l": 1.23456}}) == [("M3", "l", "1u", "1.235u")]


def test_writing_the_current_sizes_changes_no_byte(copy):
    before = copy.read_bytes()
    current = {name: {k: v for k, v in size.items() if k != "model"} for name, size in read_sizes(copy).items()}
    assert write_sizes(copy, current) == []
    assert copy.read_bytes() == before


def test_same_value_in_metres_is_not_rewritten(tmp_path):
    case = Path(shutil.copy(CASES / "quoted_metres.sch", tmp_path / "case.sch"))
    assert write_sizes(case, {"MA": {"w": 210}}) == []
    assert case.read_bytes() == (CASES / "quoted_metres.sch").read_bytes()


def test_unknown_instance_fails_and_file_is_unchanged(copy):
    before = copy.read_bytes()
    with pytest.raises(SchematicError, match=r"ota\.sch: M99: no such MOS"):
        write_sizes(copy, {"M1": {"w": 200}, "M99": {"w": 1}})
    assert copy.read_bytes() == before


@pytest.mark.parametrize("attribute, value", [
    ("w", 0), ("w", -3.0), ("l", math.nan), ("l", math.inf), ("w", 0.0004), ("ng", 2.5), ("ng", 0), ("ng", True)])
def test_bad_value_fails_and_file_is_unchanged(copy, attribute, value):
    before = copy.read_bytes()
    with pytest.raises(SchematicError, match=rf"M1: {attribute}="):
        write_sizes(copy, {"M2": {"w": 200}, "M1": {attribute: value}})
    assert copy.read_bytes() == before


def test_attribute_not_in_block_fails(copy):
    copy.write_text(OTA.read_text().replace("name=M4\nw=360u\nl=0.9u\nng=36\n", "name=M4\nw=360u\nl=0.9u\n"))
    with pytest.raises(SchematicError, match=r"M4: has no ng="):
        write_sizes(copy, {"M4": {"ng": 30}})


def test_unknown_attribute_fails(copy):
    with pytest.raises(SchematicError, match=r"M1: 'nf' cannot be written"):
        write_sizes(copy, {"M1": {"nf": 2}})


def test_multiplier_other_than_one_fails(copy):
    copy.write_text(OTA.read_text().replace("name=M6\nw=120u\nl=0.45u\nng=12\nm=1\n",
                                            "name=M6\nw=120u\nl=0.45u\nng=12\nm=2\n"))
    with pytest.raises(SchematicError, match=r"M6: m='2'"):
        write_sizes(copy, {"M6": {"w": 100}})


def test_garbled_block_fails_on_read_naming_the_instance(copy):
    copy.write_text(OTA.read_text().replace("name=M7\nw=120u\n", "name=M7\nw=abc\n"))
    with pytest.raises(SchematicError, match=r"ota\.sch: M7: w='abc'"):
        read_sizes(copy)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match=r"none\.sch: cannot be read"):
        read_sizes(tmp_path / "none.sch")
