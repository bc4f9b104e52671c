import argparse
import sys
from pathlib import Path

from namset import netlist as reader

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
