import re
from pathlib import Path

from . import ota as O
from .mdac import corner_tables
from .schematic import read_sizes

LEVELS = ("gain_low_db", "gain_mid_db", "gain_high_db")
LINE = re.compile(r"^\s*(gain_(?:low|mid|high)_db)\s*=\s*(\S+)\s*$")
GAIN_AIM_DB = 3.0


class ReportError(Exception):
    pass


def output_levels(spec):
    return (spec.output_low, (spec.output_low + spec.output_high) / 2, spec.output_high)


def simulated_gains(path):
    """The three gains that the ota_ac bench printed in one corner's run.log."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such log (the sign-off writes it)")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ReportError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in LEVELS]


def predicted_gains(spec, tables, schematic):
    """Namset's DC gain (dB) of the drawn OTA at every corner of the Spec and every output level."""
    drawn = read_sizes(schematic)
    sizes = {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.SIZED + O.KEPT}
    gains = {}
    for corner in spec.corners:
        tables_here = corner_tables(tables, corner)
        gains[corner.name] = [O.dc_gain_db(O.operating_point(sizes, tables_here, corner.vdd, spec.vcm, level, spec.ibias))
                              for level in output_levels(spec)]
    return gains


def compare(predicted, simulated, aim=GAIN_AIM_DB):
    """Rows of (corner, level index, predicted, simulated, difference) and the rows beyond the aim."""
    if set(predicted) != set(simulated):
        raise ReportError(f"corners differ: predicted {sorted(predicted)}, simulated {sorted(simulated)}")
    rows, misses = [], []
    for corner in predicted:
        for index, (guess, found) in enumerate(zip(predicted[corner], simulated[corner], strict=True)):
            row = (corner, index, guess, found, guess - found)
            rows.append(row)
            if abs(guess - found) > aim:
                misses.append(row)
    return rows, misses


def gain_table(spec, predicted, simulated, source, aim=GAIN_AIM_DB):
    rows, misses = compare(predicted, simulated, aim)
    levels = output_levels(spec)
    lines = [f"predicted (Namset) and simulated ({source}) OTA DC gain, dB",
             f"{'corner':<12}" + "".join(f"{f'{level:g} V pred':>12}{'sim':>8}{'diff':>7}" for level in levels)]
    for corner in predicted:
        cells = [row for row in rows if row[0] == corner]
        lines.append(f"{corner:<12}" + "".join(f"{guess:>12.1f}{found:>8.1f}{difference:>+7.1f}"
                                                 for _, _, guess, found, difference in cells))
    worst = max(rows, key=lambda row: abs(row[4]))
    lines.append(f"largest difference {worst[4]:+.1f} dB at {worst[0]}, {levels[worst[1]]:g} V; "
                 f"{len(misses)} of {len(rows)} beyond {aim:g} dB")
    for corner, index, guess, found, difference in misses:
        lines.append(f"  miss: {corner} at {levels[index]:g} V, predicted {guess:.1f} dB, simulated {found:.1f} dB")
    return "\n".join(lines) + "\n"
