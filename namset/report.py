import csv
import math
import re
from pathlib import Path

from . import ota as O
from .kit import Kit
from .mdac import corner_figures, corner_tables, mim_unit
from .schematic import read_caps, read_sizes
from .spec import Switch

LEVELS = ("gain_low_db", "gain_mid_db", "gain_high_db")
PRINTED = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = re.compile(r"\s*(\S+)\s*")

# predicted against simulated
TAU_AIM = 0.30
CROSSOVER_AIM = 0.30
GAIN_AIM_DB = 3.0
NOISE_AIM = 0.30
AIMS = {"tau": TAU_AIM, "crossover": CROSSOVER_AIM, "gain": GAIN_AIM_DB, "noise": NOISE_AIM}
RELATIVE = ("tau", "crossover", "noise")
SHOWN = {"tau": (1e9, "ns", 3), "crossover": (1e-6, "MHz", 2), "gain": (1.0, "dB", 1), "noise": (1e6, "uV", 1)}

# the loop bench's crossover with vout at the middle of the output range, where Namset takes its own
CROSSOVER_LINE = "crossover_mid_mhz"

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")
SPLIT_CORNER = "ff_hot_low"
SPLIT_LINES = ("amplifier_mid_uv", "sink_m4_uv", "sink_m5_uv")
BENCH_LEVELS = {"low": 0, "mid": 1, "high": 2}
BENCH_PARTS = {"total": "input_noise", "sampled": "sampled_noise", "amplifier": "amplifier_noise"}
NOISE_PART_AIMS = {"total": NOISE_AIM, "sampled": 0.10}
PART_WIDTHS = {"total": 8, "sampled": 9, "amplifier": 11}
NOISE_GROUPS = ("pair", "tail", "sink", "cascode_n", "mirror_p", "cascode_p", "booster", "bias", "switches")


class ReportError(Exception):
    pass


def output_levels(spec):
    return (spec.output_low, (spec.output_low + spec.output_high) / 2, spec.output_high)


def finite(text):
    """The number that text holds, or nan when it holds none."""
    try:
        return float(text)
    except ValueError:
        return math.nan


def printed(path, names, required=True):
    """The last value that a bench printed as "name = number" in its log, for each of names;
    with required False, those of names that it printed."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such log (the sign-off writes it)")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            number = NUMBER.fullmatch(match[2])
            value = finite(number[1]) if number else math.nan
            if not math.isfinite(value):
                raise ReportError(f"{path}: {line.strip()!r} is not a number")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing and required:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


def simulated_gains(path):
    """The three gains that the ota_ac bench printed in one corner's run.log."""
    found = printed(path, LEVELS)
    return [found[name] for name in LEVELS]


def drawn_ota(schematic):
    drawn = read_sizes(schematic)
    fault = O.drawing_fault(drawn)
    if fault:
        raise ReportError(f"{schematic}: {fault}")
    return {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.SIZED + O.KEPT}


def predicted_gains(spec, tables, schematic):
    """Namset's DC gain (dB) of the drawn OTA at every corner of the Spec and every output level."""
    sizes = drawn_ota(schematic)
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


# stage report

def unit_side(schematic, count=None):
    """Side (um) of the square cap_cmim unit that every capacitor of the stage schematic is drawn with,
    of which there must be count."""
    caps = read_caps(schematic)
    if not caps:
        raise ReportError(f"{schematic}: no cap_cmim instance")
    if count is not None and len(caps) != count:
        raise ReportError(f"{schematic}: {len(caps)} cap_cmim instances, not the {count} units of Cs and Cf")
    drawn = {}
    for name, cap in caps.items():
        drawn.setdefault((cap["w"], cap["l"], cap["m"]), []).append(name)
    if len(drawn) > 1:
        listing = "; ".join(f"{w:g} x {l:g} um m={m}: {', '.join(names)}" for (w, l, m), names in drawn.items())
        raise ReportError(f"{schematic}: the cap_cmim instances are not all one unit ({listing})")
    w, l, m = next(iter(drawn))
    if w != l or m != 1:
        raise ReportError(f"{schematic}: the cap_cmim unit is {w:g} x {l:g} um with m={m}, not a square with m=1")
    return w


def drawn_switches(spec, stage):
    """The switch sizes of the stage schematic, for every switch that the Spec names."""
    drawn = read_sizes(stage)
    missing = [name for name in spec.switches if name not in drawn]
    if missing:
        raise ReportError(f"{stage}: no switch {', '.join(missing)}")
    return {name: Switch(drawn[name]["w"], drawn[name]["l"]) for name in spec.switches}


def predicted_stage(spec, tables, schematic, stage):
    """Namset's figures of the drawn stage at every corner of the Spec, with the unit and the switches
    of the stage schematic."""
    sizes = drawn_ota(schematic)
    side = unit_side(stage, spec.cs_units + spec.cf_units)
    switches = drawn_switches(spec, stage)
    mim = Kit(spec.kit).mim
    return {corner.name: corner_figures(spec, sizes, corner_tables(tables, corner), corner,
                                        mim_unit(side, *mim[corner.cap]), switches)
            for corner in spec.corners}


def predicted_figures(figures):
    return {name: {"tau": f.tau, "crossover": f.crossover, "gain": min(f.gains_db.values()), "noise": f.noise}
            for name, f in figures.items()}


def read_values(path):
    """{(row, where): [(value, unit, netlist), ...]} of a sign-off's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file (the sign-off writes it)")
    lines = list(csv.reader(path.read_text(errors="replace").splitlines()))
    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: header {','.join(lines[0]) if lines else ''!r} is not {','.join(HEADER)!r}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise ReportError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        value = finite(text)
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number}: value {text!r} is not a number")
        if netlist not in NETLISTS:
            raise ReportError(f"{path}: line {number}: netlist {netlist!r} is neither layout nor schematic")
        values.setdefault((row, where), []).append((value, unit, netlist))
    return values


def value_at(values, path, row, corner, unit):
    found = values.get((row, corner), [])
    if len(found) != 1:
        raise ReportError(f"{path}: {len(found) or 'no'} {row} rows at {corner}, one expected")
    value, written, netlist = found[0]
    if written != unit:
        raise ReportError(f"{path}: {row} at {corner} is in {written!r}, not {unit}")
    return value, netlist


def simulated_stage(spec, signoff):
    """The sign-off's tau (s), crossover (Hz), gain (dB) and noise (V rms) at every corner of the Spec,
    with the netlist that produced each figure."""
    folder = Path(signoff) / "spec"
    path = folder / "values.csv"
    values = read_values(path)
    simulated, netlists = {}, {kind: {} for kind in AIMS}
    for corner in (corner.name for corner in spec.corners):
        gain, netlists["gain"][corner] = value_at(values, path, "ota_gain", corner, "dB")
        noise, netlists["noise"][corner] = value_at(values, path, "noise", corner, "uV")
        _, netlists["tau"][corner] = value_at(values, path, "settling", corner, "%")
        _, netlists["crossover"][corner] = value_at(values, path, "phase_margin", corner, "deg")
        tau = printed(folder / "step" / corner / "run.log", ("tau_ns",))["tau_ns"]
        crossover = printed(folder / "loop" / corner / "command.log", (CROSSOVER_LINE,))[CROSSOVER_LINE]
        simulated[corner] = {"tau": tau * 1e-9, "crossover": crossover * 1e6, "gain": gain, "noise": noise * 1e-6}
    return simulated, netlists


def compare_stage(predicted, simulated):
    """Rows of (corner, kind, predicted, simulated, difference) and the rows beyond their aim.
    The difference is predicted / simulated - 1 for tau, crossover and noise and predicted - simulated
    for gain."""
    if set(predicted) != set(simulated):
        raise ReportError(f"corners differ: predicted {sorted(predicted)}, simulated {sorted(simulated)}")
    rows, misses = [], []
    for corner in predicted:
        for kind, aim in AIMS.items():
            guess, found = predicted[corner][kind], simulated[corner][kind]
            if not (math.isfinite(guess) and math.isfinite(found)):
                raise ReportError(f"{kind} at {corner}: predicted {guess}, simulated {found}")
            if kind in RELATIVE:
                if found <= 0:
                    raise ReportError(f"simulated {kind} at {corner} is {found:g}, so no ratio can be taken")
                difference = guess / found - 1
            else:
                difference = guess - found
            row = (corner, kind, guess, found, difference)
            rows.append(row)
            if abs(difference) > aim:
                misses.append(row)
    return rows, misses


def worst_rows(rows):
    """The row of largest difference of each kind."""
    return {kind: max((row for row in rows if row[1] == kind), key=lambda row: abs(row[4])) for kind in AIMS}


def shown(kind, value):
    scale, unit, places = SHOWN[kind]
    return f"{value * scale:.{places}f} {unit}"


def difference_text(kind, difference):
    return f"{difference * 100:+.1f} %" if kind in RELATIVE else f"{difference:+.1f} dB"


def aim_text(kind):
    return f"{AIMS[kind] * 100:g} %" if kind in RELATIVE else f"{AIMS[kind]:g} dB"


def where_from(netlists):
    """The netlist of a kind's figures, named by its corners when they differ."""
    groups = {}
    for corner, netlist in netlists.items():
        groups.setdefault(netlist, []).append(corner)
    if len(groups) == 1:
        return f"the {next(iter(groups))} netlist"
    return "; ".join(f"the {netlist} netlist at {', '.join(corners)}" for netlist, corners in groups.items())


def noise_split(spec, figures, signoff):
    """Namset's amplifier noise at the split corner and the share of it from the sinks,
    beside the noise bench's figures for the same corner, as text lines."""
    if SPLIT_CORNER not in figures:
        raise ReportError(f"the Spec has no corner {SPLIT_CORNER}, where the noise is split")
    here = figures[SPLIT_CORNER]
    parts = here.noise_parts
    missing = [name for name in O.ROLES["sink"] if name not in parts]
    if missing:
        raise ReportError(f"Namset's noise sum at {SPLIT_CORNER} has no part from {', '.join(missing)}")
    share = sum(parts[name] for name in O.ROLES["sink"]) / sum(parts.values())
    log = Path(signoff) / "spec" / "noise" / SPLIT_CORNER / "command.log"
    found = printed(log, SPLIT_LINES)
    amplifier, sink_m4, sink_m5 = (found[name] for name in SPLIT_LINES)
    if not amplifier > 0 or sink_m4 ** 2 + sink_m5 ** 2 > amplifier ** 2:
        raise ReportError(f"{log}: sinks of {sink_m4:g} and {sink_m5:g} uV do not fit in an amplifier part "
                          f"of {amplifier:g} uV")
    simulated_share = (sink_m4 ** 2 + sink_m5 ** 2) / amplifier ** 2
    middle = (spec.output_low + spec.output_high) / 2
    return [f"amplifier noise at {SPLIT_CORNER}, input-referred, simulated with vout at {middle:g} V ({log}), "
            f"Namset at its worst output level, {here.noise_level:g} V",
            f"{'':<28}{'Namset':>10}{'simulated':>11}",
            f"{'amplifier part uV':<28}{here.amplifier_noise * 1e6:>10.1f}{amplifier:>11.1f}",
            f"{'share of M4 and M5 %':<28}{share * 100:>10.1f}{simulated_share * 100:>11.1f}",
            "Namset's share is of the thermal densities, the simulated one of the integrated noise."]


def bench_groups(log):
    """The noise bench's groups (uV) at its worst output level, with that level's index, the
    sampled part and the total."""
    found = printed(log, [f"amplifier_{name}_uv" for name in BENCH_LEVELS])
    level = max(BENCH_LEVELS, key=lambda name: found[f"amplifier_{name}_uv"])
    values = printed(log, ["sampled_noise_uv", "input_noise_uv"])
    # on an extracted netlist the bench puts the OTA's devices in other (namset:bench:noise_groups)
    named = printed(log, [f"{group}_{level}_uv" for group in (*NOISE_GROUPS, "other")], required=False)
    groups = {group: named.get(f"{group}_{level}_uv") for group in (*NOISE_GROUPS, "other")}
    missing = [group for group in NOISE_GROUPS if groups[group] is None]
    if missing and groups["other"] is None:
        raise ReportError(f"{log}: no {', '.join(f'{group}_{level}_uv' for group in missing)}, and no other_{level}_uv")
    return BENCH_LEVELS[level], groups, values["sampled_noise_uv"], values["input_noise_uv"]


def bench_noise(signoff, corner):
    """The noise bench's total, sampled and amplifier parts (V rms) at one corner."""
    log = Path(signoff) / "spec" / "noise" / corner / "command.log"
    found = printed(log, [f"{name}_uv" for name in BENCH_PARTS.values()])
    return {kind: found[f"{name}_uv"] * 1e-6 for kind, name in BENCH_PARTS.items()}


def noise_corner_table(figures, signoff):
    """Namset's noise against the noise bench's at every corner: the total and the sampled part
    against their aims, the amplifier part beside them. Returns text lines and the misses."""
    lines = [f"noise at every corner, input-referred uV (simulated: "
             f"{Path(signoff) / 'spec' / 'noise' / '<corner>' / 'command.log'})",
             f"{'corner':<12}{'total':>8}{'sim':>8}{'diff %':>8}{'sampled':>9}{'sim':>8}{'diff %':>8}"
             f"{'amplifier':>11}{'sim':>8}{'diff %':>8}"]
    misses = []
    for corner, here in figures.items():
        found = bench_noise(signoff, corner)
        predicted = {"total": here.noise, "sampled": here.sampled_noise, "amplifier": here.amplifier_noise}
        cells = ""
        for kind in BENCH_PARTS:
            if not found[kind] > 0:
                raise ReportError(f"the noise bench's {kind} part at {corner} is {found[kind] * 1e6:g} uV, "
                                  f"so no ratio can be taken")
            difference = predicted[kind] / found[kind] - 1
            cells += f"{predicted[kind] * 1e6:>{PART_WIDTHS[kind]}.1f}"
            cells += f"{found[kind] * 1e6:>8.1f}{difference * 100:>+8.1f}"
            if kind in NOISE_PART_AIMS and abs(difference) > NOISE_PART_AIMS[kind]:
                misses.append((corner, f"noise {kind}", predicted[kind], found[kind], difference))
        lines.append(f"{corner:<12}{cells}")
    aims = ", ".join(f"{kind} {aim * 100:g} %" for kind, aim in NOISE_PART_AIMS.items())
    lines.append(f"aims: {aims}; {len(misses)} of {len(figures) * len(NOISE_PART_AIMS)} beyond them")
    for corner, kind, guess, found, difference in misses:
        lines.append(f"  miss: {corner} {kind}, predicted {guess * 1e6:.1f} uV, simulated {found * 1e6:.1f} uV, "
                     f"{difference * 100:+.1f} %")
    return lines, misses


def noise_groups_table(spec, figures, signoff):
    """Namset's noise groups at the corner of its largest noise beside the noise bench's at the same
    corner, each at its own worst output level, as text lines."""
    corner = max(figures, key=lambda name: figures[name].noise)
    here = figures[corner]
    log = Path(signoff) / "spec" / "noise" / corner / "command.log"
    index, groups, sampled, total = bench_groups(log)
    missing = [group for group in NOISE_GROUPS if group not in here.noise_groups]
    if missing:
        raise ReportError(f"Namset's noise at {corner} has no group {', '.join(missing)}")
    levels = output_levels(spec)
    lines = [f"noise groups at {corner}, the corner of Namset's largest noise, input-referred uV "
             f"(simulated: {log})",
             f"{'':<16}{'Namset':>9}{'sim':>9}{'diff %':>8}"]
    rows = [(group, here.noise_groups[group] * 1e6, groups[group]) for group in NOISE_GROUPS]
    rows += [("sampled", here.sampled_noise * 1e6, sampled), ("total", here.noise * 1e6, total)]
    for name, guess, found in rows:
        if found is None:
            lines.append(f"{name:<16}{guess:>9.1f}{'-':>9}")
            continue
        difference = f"{(guess / found - 1) * 100:>+8.1f}" if found > 0 else f"{'':>8}"
        lines.append(f"{name:<16}{guess:>9.1f}{found:>9.1f}{difference}")
    if groups["other"] is not None:
        lines.append(f"{'other (simulated only)':<25}{groups['other']:>9.1f}")
        ungrouped = [group for group in NOISE_GROUPS if groups[group] is None]
        if ungrouped:
            lines.append(f"the bench grouped no device as {', '.join(ungrouped)}; those devices are in other, "
                         f"whose names it does not know (namset:bench:noise_groups)")
    lines.append(f"worst output level: Namset {here.noise_level:g} V, simulated {levels[index]:g} V")
    return lines


def stage_table(spec, figures, simulated, netlists, signoff):
    """The stage report as text, and its misses."""
    predicted = predicted_figures(figures)
    rows, misses = compare_stage(predicted, simulated)
    folder = Path(signoff) / "spec"
    lines = [f"predicted (Namset) and simulated ({signoff}) stage figures",
             f"tau: tau_ns of {folder / 'step' / '<corner>' / 'run.log'}, on {where_from(netlists['tau'])}",
             f"crossover: {CROSSOVER_LINE} of {folder / 'loop' / '<corner>' / 'command.log'}, "
             f"on {where_from(netlists['crossover'])}",
             f"gain: ota_gain rows of {folder / 'values.csv'}, on {where_from(netlists['gain'])}",
             f"noise: noise rows of {folder / 'values.csv'}, on {where_from(netlists['noise'])}",
             "",
             f"{'corner':<12}{'tau ns':>9}{'sim':>8}{'diff %':>8}{'fc MHz':>9}{'sim':>8}{'diff %':>8}"
             f"{'gain dB':>10}{'sim':>7}{'diff':>7}{'noise uV':>11}{'sim':>8}{'diff %':>8}"]
    for corner in predicted:
        cells = {row[1]: row for row in rows if row[0] == corner}
        tau, crossover, gain, noise = cells["tau"], cells["crossover"], cells["gain"], cells["noise"]
        lines.append(f"{corner:<12}{tau[2] * 1e9:>9.3f}{tau[3] * 1e9:>8.3f}{tau[4] * 100:>+8.1f}"
                     f"{crossover[2] / 1e6:>9.2f}{crossover[3] / 1e6:>8.2f}{crossover[4] * 100:>+8.1f}"
                     f"{gain[2]:>10.1f}{gain[3]:>7.1f}{gain[4]:>+7.1f}"
                     f"{noise[2] * 1e6:>11.1f}{noise[3] * 1e6:>8.1f}{noise[4] * 100:>+8.1f}")
    lines.append("")
    for kind, (corner, _, _, _, difference) in worst_rows(rows).items():
        lines.append(f"largest {kind} difference {difference_text(kind, difference)} at {corner}, "
                     f"aim {aim_text(kind)}")
    for corner, kind, guess, found, difference in misses:
        lines.append(f"  miss: {corner} {kind}, predicted {shown(kind, guess)}, simulated {shown(kind, found)}, "
                     f"{difference_text(kind, difference)}")
    lines.append(f"{len(misses)} of {len(rows)} beyond their aim")
    lines.append("")
    noise_lines, noise_misses = noise_corner_table(figures, signoff)
    lines += noise_lines
    lines.append("")
    lines += noise_split(spec, figures, signoff)
    lines.append("")
    lines += noise_groups_table(spec, figures, signoff)
    return "\n".join(lines) + "\n", misses + noise_misses
