import argparse
import math
import sys
from pathlib import Path

import numpy as np

import kit
import stage_netlist

SCHEMATIC = "build/xschem/mdac.spice"

CIRCUIT = """\
* the start ramps the supply up from rest; dc and ac analyses take the dc value
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 0.9
vin vin 0 0.6
vdac vdac 0 0.5
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
cload vout 0 0.5p
xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac
"""

DECK = """\
* loop: loop gain of the mdac stage in the amplification phase, vout held at {level:g} v
.include {header}
.include {netlist}
{circuit}{start}.control
op
let vout_op = v(vout)
print vout_op
alter @v.xdut.vtian[acmag] = 1
ac dec 50 10k 10g
let vx = v(xdut.sum)
let ix = i(v.xdut.vtian)
alter @v.xdut.vtian[acmag] = 0
alter @i.xdut.itian[acmag] = 1
ac dec 50 10k 10g
let vx1 = ac1.vx
let ix1 = ac1.ix
let vx2 = v(xdut.sum)
let ix2 = i(v.xdut.vtian)
set wr_singlescale
set wr_vecnames
wrdata {data} vx1 ix1 vx2 ix2
alter @i.xdut.itian[acmag] = 0
alter @v.xdut.vtianb[acmag] = 1
ac dec 50 10k 10g
let bx = v(xdut.{boost})
let jx = i(v.xdut.vtianb)
alter @v.xdut.vtianb[acmag] = 0
alter @i.xdut.itianb[acmag] = 1
ac dec 50 10k 10g
let bx3 = ac3.bx
let jx3 = ac3.jx
let bx4 = v(xdut.{boost})
let jx4 = i(v.xdut.vtianb)
wrdata {booster} bx3 jx3 bx4 jx4
.endc
.end
"""


class LoopError(Exception):
    pass


def read_probe(path):
    """Frequency and the four probe vectors (voltage run vx, ix, then current run vx, ix) from wrdata."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the probe data {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 9:
        raise LoopError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not frequency "
                        "and four complex vectors")
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], values.T


def tian(vx1, ix1, vx2, ix2):
    """Loop gain from the voltage run (1) and the current run (2) of Tian's probe."""
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def margin(frequency, gain):
    """(crossover in Hz, least phase margin in deg over every crossing of unity)."""
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if math.cos(math.radians(phase[0])) <= 0:
        raise LoopError(f"the loop gain has a phase of {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                        "so the feedback is not negative")
    phase -= 360 * round(phase[0] / 360)

    level = np.log(magnitude)
    crossings = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        crossover = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        crossings.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), crossover))
    if not crossings:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    return crossings[0][1], min(crossings)[0]



def measure(level, header, netlist, schematic, folder):
    """vout, (crossover, least margin) of the stage's loop and of the booster's, the moved gates and the
    start's last drift (V)."""
    text = netlist.read_text()
    copy, moved = stage_netlist.stage_copy(text, level, True, schematic.read_text(), str(netlist), booster=True)
    boost = next(line.split()[1] for line in copy.splitlines() if line.startswith("vtianb "))
    nodes = stage_netlist.start_nodes(stage_netlist.flat_stage(text))
    start, drift = stage_netlist.start(header, CIRCUIT, copy, nodes, folder, f"loop_{level:g}",
                                      f"loop at {level:g} v")
    flat = folder / f"stage_{level:g}.spice"
    flat.write_text(copy)
    data = folder / f"probe_{level:g}.txt"
    booster = folder / f"booster_{level:g}.txt"
    for path in (data, booster):
        path.unlink(missing_ok=True)
    deck = folder / f"loop_{level:g}.sp"
    deck.write_text(DECK.format(level=level, header=header, netlist=flat.name, circuit=CIRCUIT, start=start,
                                data=data.name, booster=booster.name, boost=boost))
    output = kit.run(deck, folder)
    stage_netlist.check_direct(output, deck.name)
    values = kit.printed(output)
    if "vout_op" not in values:
        raise LoopError(f"{deck.name}: ngspice printed no operating point")
    loops = []
    for path in (data, booster):
        frequency, vectors = read_probe(path)
        loops.append(margin(frequency, tian(*vectors)))
    return values["vout_op"], *loops, moved, drift


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain of the mdac stage, run by signoff")
    parser.add_argument("--schematic", default=SCHEMATIC, help=f"schematic netlist (default {SCHEMATIC})")
    arguments = parser.parse_args(argv)
    header, netlist, folder = kit.signoff_paths()
    if not Path(arguments.schematic).is_file():
        raise LoopError(f"{arguments.schematic} does not exist; make netlists writes it")

    results, ratios = {}, {}
    for name, level in stage_netlist.LEVELS.items():
        vout, (crossover, least), (boost, boost_least), moved, drift = measure(level, header, netlist,
                                                                               Path(arguments.schematic), folder)
        results[name] = (least, crossover)
        ratios[name] = (boost / crossover, boost, boost_least)
        print(f"start_drift_{name}_mv = {drift * 1e3:.4f}")
        print(f"vout_op = {vout:.6f}")
        print(f"pm_{name}_deg = {least:.3f}")
        print(f"crossover_{name}_mhz = {crossover / 1e6:.4f}")
        print(f"booster_crossover_{name}_mhz = {boost / 1e6:.4f}")
        print(f"booster_pm_{name}_deg = {boost_least:.3f}")
        print(f"booster_ratio_{name} = {boost / crossover:.4f}")
        stage_netlist.check_level(vout, level)
    print(f"moved_gates = {moved[0]}")
    print(f"moved_width_um = {moved[1]:.4f}")
    least, crossover = min(results.values())
    print(f"pm_deg = {least:.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4f}")
    print(f"booster_ratio = {min(ratios.values())[0]:.4f}")
    print(f"booster_pm_deg = {min(ratio[2] for ratio in ratios.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, stage_netlist.StageError, kit.KitError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
