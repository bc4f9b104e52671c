import argparse
import csv
import math
import sys
from pathlib import Path

ROW = "gain_error"
CORNER = "tt"
UNIT = "%"
FIELDS = ("row", "where", "value", "unit", "netlist")


class TermError(Exception):
    pass


def read_figure(path, netlist):
    """The gain error at tt on the named netlist from a signoff values.csv."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if tuple(reader.fieldnames or ()) != FIELDS:
                raise TermError(f"{path}: the header is not {','.join(FIELDS)}")
            found = [row for row in reader if row["row"] == ROW and row["where"] == CORNER]
    except OSError as error:
        raise TermError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise TermError(f"{path}: {error}") from None
    if not found:
        raise TermError(f"{path} has no {ROW} at {CORNER}")
    if len(found) > 1:
        raise TermError(f"{path} has {len(found)} {ROW} rows at {CORNER}, not one")
    row = found[0]
    if row["netlist"] != netlist:
        raise TermError(f"{path}: {ROW} at {CORNER} is on the {row['netlist']} netlist, not the {netlist} one")
    if row["unit"] != UNIT:
        raise TermError(f"{path}: {ROW} is in {row['unit']!r}, not {UNIT}")
    try:
        value = float(row["value"])
    except (TypeError, ValueError):
        raise TermError(f"{path}: {ROW} at {CORNER} reads {row['value']!r}, not a number") from None
    if not math.isfinite(value):
        raise TermError(f"{path}: {ROW} at {CORNER} is {row['value']}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="the layout's part of the stage's gain error at tt")
    parser.add_argument("extracted", help="values.csv of the sign-off, gain_error on the layout netlist")
    parser.add_argument("schematic", help="values.csv of signoff sim ... residue --schematic")
    arguments = parser.parse_args(argv)
    try:
        extracted = read_figure(arguments.extracted, "layout")
        schematic = read_figure(arguments.schematic, "schematic")
    except TermError as error:
        print(f"layout_term: {error}", file=sys.stderr)
        return 1
    print(f"gain error at {CORNER}: extracted {extracted:+.5f} %, schematic {schematic:+.5f} %")
    print(f"layout_term_pct = {extracted - schematic:+.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
