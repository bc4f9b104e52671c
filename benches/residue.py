import argparse
import os
import sys
from pathlib import Path

import numpy as np

from namset.spec import Spec, SpecError

SPEC = "specs/mdac.yaml"
DATA = "residue.txt"
POINTS = 9
COLUMNS = ("conversion", "vin", "vdac", "vout")
# the deck's vin* and vdac must be the planned ones to this, well under one step of the residue
PLAN_TOLERANCE = 1e-6


class ResidueError(Exception):
    pass


def segment_bounds(level, vrl, vrh, gain):
    """vin* at which the residue gain vin* - (gain - 1) vdac reaches vrl and vrh."""
    ratio = gain - 1
    return (vrl + ratio * level) / gain, (vrh + ratio * level) / gain


def plan(spec, points=POINTS):
    """(vin*, vdac) of every conversion, segment by segment, at the Spec's DAC levels."""
    conversions = []
    for level in spec.dac_levels:
        low, high = segment_bounds(level, spec.vrl, spec.vrh, spec.gain)
        conversions += [(vin, level) for vin in np.linspace(low, high, points)]
    return np.array(conversions)


def model(vin, vdac, gain):
    return gain * vin - (gain - 1) * vdac


def read_residue(path, count):
    """vin*, vdac and vout of each conversion from the deck's wrdata file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ResidueError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != list(COLUMNS):
        raise ResidueError(f"{path}: the first line is not the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ResidueError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ResidueError(f"{path}, line {number}: {line.strip()!r} is not numeric") from None
        if not all(np.isfinite(values)):
            raise ResidueError(f"{path}, line {number}: {line.strip()!r} is not finite")
        rows.append(values)
    if len(rows) != count:
        raise ResidueError(f"{path} holds {len(rows)} conversions, not {count}")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(count)):
        raise ResidueError(f"{path}: the conversions are not numbered 0 to {count - 1}")
    return rows[:, 1:]


def check_plan(measured, planned):
    worst = np.max(np.abs(measured[:, :2] - planned))
    if worst > PLAN_TOLERANCE:
        index = int(np.argmax(np.max(np.abs(measured[:, :2] - planned), axis=1)))
        raise ResidueError(f"conversion {index} ran at vin* {measured[index, 0]:.6f} V and vdac "
                           f"{measured[index, 1]:.6f} V, not the planned {planned[index, 0]:.6f} and "
                           f"{planned[index, 1]:.6f} V")


def figures(measured, gain, centre, points=POINTS):
    """Gain error (%) and offset (mV, at the residue centre) of each segment, and the largest
    residue error (mV) against the model, all signed."""
    vin, vdac, vout = measured.T
    error = vout - model(vin, vdac, gain)
    segments = []
    for start in range(0, len(vin), points):
        part = slice(start, start + points)
        slope, intercept = np.polyfit(vin[part], vout[part], 1)
        at_centre = (centre + (gain - 1) * vdac[start]) / gain
        offset = slope * at_centre + intercept - model(at_centre, vdac[start], gain)
        segments.append((100 * (slope / gain - 1), 1e3 * offset))
    largest = error[np.argmax(np.abs(error))]
    return segments, 1e3 * largest


def signed_worst(values):
    return max(values, key=abs)


def report(path, spec):
    levels = spec.dac_levels
    planned = plan(spec)
    measured = read_residue(path, len(planned))
    check_plan(measured, planned)
    segments, largest = figures(measured, spec.gain, (spec.vrl + spec.vrh) / 2)
    lines = []
    for index, (level, (gain_error, offset)) in enumerate(zip(levels, segments), start=1):
        lines += [f"vdac{index}_v = {level:.6f}",
                  f"gain_error_dac{index}_pct = {gain_error:.5f}",
                  f"offset_dac{index}_mv = {offset:.4f}"]
    lines += [f"offset_mv = {np.mean([offset for _, offset in segments]):.4f}",
              f"residue_error_mv = {largest:.4f}",
              f"gain_error_pct = {signed_worst([gain_error for gain_error, _ in segments]):.5f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain error of the residue bench, run by signoff after the deck")
    parser.add_argument("--data", help=f"the deck's file (default $SIGNOFF_DIR/{DATA})")
    parser.add_argument("--spec", default=SPEC, help=f"the stage's Spec (default {SPEC})")
    arguments = parser.parse_args(argv)
    if arguments.data:
        path = Path(arguments.data)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        raise ResidueError("SIGNOFF_DIR is not set and no --data was given")
    print(report(path, Spec.load(arguments.spec)))


if __name__ == "__main__":
    try:
        main()
    except (ResidueError, SpecError) as error:
        print(f"residue: {error}", file=sys.stderr)
        sys.exit(1)
