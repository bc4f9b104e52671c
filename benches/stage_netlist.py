import argparse
import sys
from pathlib import Path

import numpy as np

from namset import netlist as reader
import kit

CELL = "mdac"
SUM = "sum"
GATES = "sum_gates"
SWITCHED = "sum_switch"
CHARGE = "charge"
OUTPUT = "vout"
BOOST_GATES = "boost_gates"
VCM = 0.9
LEVELS = {"low": 0.3, "mid": 0.9, "high": 1.5}
LEVEL_TOLERANCE = 0.01
# moved and drawn widths of the input device agree to this share, well inside one of its fingers
WIDTH_TOLERANCE = 1e-3
SERVO = "lservo vout servo 1e12"
# nets of the bench that the start sets besides the stage's own; every other port has a source
OPEN_PORTS = ("ibias", OUTPUT)
# A node tied to a set node through a source or the servo is left free, because two node sets
# that disagree by a rounding error fight through the source and stall Newton's method.
TIED = (SUM, GATES, SWITCHED, CHARGE, BOOST_GATES, "servo")
# with the servo as 100 kOhm the output reaches its level in a few R Cf, about 30 ns
START_SERVO = "rservo vout servo 100k"
START_STOP = 1e-6
START_KEEP = 0.9e-6

START = """\
* start: {title}, from rest with the servo as a resistor
.include {header}
.include {netlist}
{circuit}.control
tran 1n {stop:g} {keep:g} uic
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""


class StageError(Exception):
    pass


def flat_stage(text, cell=CELL):
    try:
        stage = reader.flatten(reader.read_circuits(text), cell)
    except reader.NetlistError as error:
        raise StageError(str(error)) from None
    if not any(SUM in element.nodes for element in stage.elements):
        raise StageError(f"subcircuit {cell} has no net {SUM}")
    for name in (GATES, SWITCHED, CHARGE, BOOST_GATES):
        if any(name in element.nodes for element in stage.elements) or name in stage.ports:
            raise StageError(f"subcircuit {cell} already has a net {name}")
    return stage


def gates_on_sum(stage):
    return [element for element in stage.elements if reader.is_mos(element) and element.nodes[1] == SUM]


def total_width(elements):
    try:
        return sum(reader.width_um(element) for element in elements)
    except reader.NetlistError as error:
        raise StageError(str(error)) from None


def check_level(vout, level):
    """The servo's operating point, which every bench on a copy checks before it measures."""
    if abs(vout - level) > LEVEL_TOLERANCE:
        raise StageError(f"the servo left vout at {vout:.4f} V, more than 10 mV from {level:g} V")


def move_gates(stage):
    moved = gates_on_sum(stage)
    if not moved:
        raise StageError(f"no device of subcircuit {stage.name} has its gate on {SUM}")
    for element in moved:
        element.nodes[1] = GATES
    return moved


def move_channels(stage):
    """Every drain or source on sum moves to one node, so that the charge into sum flows through one
    source. Capacitors and gates on sum stay, since they only hold charge."""
    moved = []
    for element in stage.elements:
        if SUM not in element.nodes:
            continue
        if reader.is_mos(element):
            if SUM in (element.nodes[0], element.nodes[2]):
                element.nodes[0::2] = [SWITCHED if node == SUM else node for node in element.nodes[0::2]]
                moved.append(element)
            if element.nodes[3] == SUM:
                raise StageError(f"{element.name} has its bulk on {SUM}")
        elif element.kind != "c" and not (element.kind == "x" and element.model == "cap_cmim"):
            raise StageError(f"{element.name} conducts from {SUM}, which the charge meter does not follow")
    if not moved:
        raise StageError(f"no switch of subcircuit {stage.name} has its drain or source on {SUM}")
    return moved


def boosted_cascodes(stage):
    """The ota's output cascode: the nmos fingers from vout whose gate is driven by a device that
    senses the cascode's source, which is what a gain booster does. Returns them and the gate net."""
    mos = [element for element in stage.elements if reader.is_mos(element)]
    found = []
    for element in mos:
        drain, gate, source = element.nodes[:3]
        if not element.model.endswith("nmos") or OUTPUT not in (drain, source) or gate in stage.ports:
            continue
        below = source if drain == OUTPUT else drain
        if any(other.nodes[1] == below and gate in (other.nodes[0], other.nodes[2]) for other in mos):
            found.append(element)
    gates = {element.nodes[1] for element in found}
    if len(gates) != 1:
        raise StageError(f"{len(gates)} gate nets of boosted cascodes on {OUTPUT} "
                         f"({' '.join(sorted(gates)) or 'none'}), where the booster has one output")
    return found, gates.pop()


def check_width(moved, drawn):
    width, reference = total_width(moved), total_width(drawn)
    if abs(width - reference) > WIDTH_TOLERANCE * reference:
        raise StageError(f"moved {len(moved)} gates of {width:.4g} um in all off {SUM}, but the schematic's "
                         f"inverting input is {reference:.4g} um wide")
    return width, reference


def stage_copy(text, level=None, probe=False, schematic=None, source="netlist", charge=False, booster=False):
    """The flattened stage with a dc servo that holds vout at level, and Tian's probe at the gates on sum.

    With probe, schematic is the text of the schematic netlist, whose gates on sum give the width
    that must be moved. Returns the netlist text and (devices moved, width moved, schematic width).
    With charge, the current of the switches into sum charges 1 uF at node charge, whose voltage is
    then the charge on sum over 1 uF. With booster, a second probe breaks the booster's loop at the
    gate of the output cascode.
    """
    stage = flat_stage(text)
    moved = None
    if charge:
        moved = (len(move_channels(stage)), 0.0, 0.0)
    if probe:
        if schematic is None:
            raise StageError("the loop break needs the schematic netlist for the width of the input device")
        drawn = gates_on_sum(flat_stage(schematic))
        elements = move_gates(stage)
        moved = (len(elements), *check_width(elements, drawn))
    if booster:
        cascodes, boost = boosted_cascodes(stage)
        for element in cascodes:
            element.nodes[1] = BOOST_GATES

    lines = [f"* flat copy of {stage.name} from {source}",
             f".subckt {stage.name} {' '.join(stage.ports)}"]
    lines += [element.text() for element in stage.elements]
    if level is not None:
        lines += [f"* dc servo from vout to {SUM}, open above 1 Hz, holds vout at {level:g} V",
                  "lservo vout servo 1e12",
                  f"vservo servo {SUM} dc {level - VCM:.6g}"]
    if probe:
        lines += [f"* tian's probe between {SUM} and the gates moved off it",
                  f"vtian {SUM} {GATES} dc 0 ac 0",
                  f"itian 0 {SUM} dc 0 ac 0"]
    if booster:
        lines += [f"* tian's probe between the booster output {boost} and the output cascode",
                  f"vtianb {boost} {BOOST_GATES} dc 0 ac 0",
                  f"itianb 0 {boost} dc 0 ac 0"]
    if charge:
        # the leak is noiseless, or its own noise would swamp the charge above 1 kHz
        lines += [f"* charge meter: the switch current into {SUM} integrated on 1 uF, leaking below 0.2 Hz",
                  f"vcharge {SWITCHED} {SUM} dc 0",
                  f"fcharge 0 {CHARGE} vcharge 1",
                  f"ccharge {CHARGE} 0 1u",
                  f"rcharge {CHARGE} 0 1e6 noisy=0"]
    lines += [f".ends {stage.name}", ""]
    return "\n".join(lines), moved


def start_nodes(stage):
    """Every node of the flat stage that the start sets, as ngspice names it from the bench."""
    nodes = {node for element in stage.elements for node in element.nodes}
    inner = sorted(nodes - set(stage.ports) - set(TIED) - {"0"})
    return [f"xdut.{node}" for node in inner] + [port for port in OPEN_PORTS if port in stage.ports]


def start(header, circuit, copy, nodes, folder, name, title):
    """.nodeset lines for a bench on a copy, from a transient of the same circuit that starts at rest
    and runs to 1 us, and the largest change of any set node over the last 100 ns of it (V).

    The transient holds the servo as a resistor, since the inductor would keep the output open
    for any time that a transient can run. The bench's supply source must ramp up in a transient."""
    if copy.count(SERVO) > 1:
        raise StageError(f"the copy holds {copy.count(SERVO)} servos")
    flat = folder / f"{name}_start.spice"
    flat.write_text(copy.replace(SERVO, START_SERVO))
    data = folder / f"{name}_start.txt"
    data.unlink(missing_ok=True)
    deck = folder / f"{name}_start.sp"
    deck.write_text(START.format(title=title, header=header, netlist=flat.name, circuit=circuit, stop=START_STOP,
                                 keep=START_KEEP, data=data.name, vectors=" ".join(f"v({node})" for node in nodes)))
    kit.run(deck, folder)
    return node_sets(data, nodes)


def node_sets(data, nodes):
    """.nodeset lines from the last row of the start's wrdata file, and the largest change of any node
    over the rows (V)."""
    try:
        rows = np.loadtxt(data, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StageError(f"cannot read the start's node voltages {data}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(nodes) + 1 or not np.all(np.isfinite(rows)):
        raise StageError(f"{data} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not the time and "
                         f"{len(nodes)} finite node voltages")
    values = rows[:, 1:]
    lines = [f".nodeset v({node})={value:.9g}" for node, value in zip(nodes, values[-1])]
    return "\n".join(lines) + "\n", float(np.max(np.abs(values[-1] - values[0])))


def check_direct(output, deck):
    """ngspice found the operating point by Newton's method, with gmin stepping at most."""
    if "Transient op" in output:
        raise StageError(f"{deck}: the operating point converged only through ngspice's transient fallback")


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy of a stage netlist for the loop and noise benches")
    parser.add_argument("netlist", help="schematic or extracted netlist holding subcircuit mdac")
    parser.add_argument("out", help="the copy to write")
    parser.add_argument("--level", type=float, help="output level held by the dc servo (V)")
    parser.add_argument("--probe", action="store_true", help="break the loop at the gates on sum")
    parser.add_argument("--schematic", help="schematic netlist of the stage, for the width check")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        schematic = Path(arguments.schematic).read_text() if arguments.schematic else None
    except OSError as error:
        print(f"stage_netlist: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        copy, moved = stage_copy(text, arguments.level, arguments.probe, schematic, arguments.netlist)
    except StageError as error:
        print(f"stage_netlist: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(copy)
    if moved:
        print(f"moved {moved[0]} gates of {moved[1]:.4f} um off {SUM}; schematic width {moved[2]:.4f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
