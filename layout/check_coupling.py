import argparse
import math
import re
import sys
from pathlib import Path

from namset import netlist as reader
from namset.spec import Spec, SpecError

ROOT = Path(__file__).resolve().parents[1]

CELL = "mdac"
SUM = "sum"
OUTPUT = "vout"
SAMPLE_PLATES = "ns"
FEEDBACK_PLATES = "nf"
UNIT = "cap_cmim"
SPEC = ROOT / "specs" / "mdac.yaml"

# The ota's ports on sum and vout take the stage's names when the stage is flattened. One of these
# names in the netlist means that part of the net was extracted apart, and its coupling would be lost.
SPLIT_NAMES = {"xota_vinn": SUM, "xota_vout": OUTPUT}

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# A trailing f after a scale factor is the unit (1.2pf). An exponent and a scale factor together
# (1e-16f) is legal SPICE but a likely unit slip that would read 1e15 too small, so it is refused.
VALUE = re.compile(r"(?P<mantissa>[-+]?(?:\d+\.?\d*|\.\d+))(?P<exponent>e[-+]?\d+)?(?:(?P<scale>meg|[kmunpfa])f?)?")


class CouplingError(Exception):
    pass


def parse_capacitance(text):
    match = VALUE.fullmatch(text.lower())
    if match is None:
        raise CouplingError(f"cannot read the capacitance '{text}'")
    if match["exponent"] and match["scale"]:
        raise CouplingError(f"capacitance '{text}' has both an exponent and a scale factor")
    value = float(match["mantissa"] + (match["exponent"] or "")) * SCALE.get(match["scale"], 1.0)
    if not math.isfinite(value):
        raise CouplingError(f"capacitance '{text}' is not finite")
    return value


def read_stage(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CouplingError("no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot be read ({error})") from None
    try:
        circuits = reader.read_circuits(text)
        if CELL not in circuits:
            raise CouplingError(f"no subcircuit {CELL}")
        stage = reader.flatten(circuits, CELL)
    except reader.NetlistError as error:
        raise CouplingError(str(error)) from None

    nets = set(stage.ports)
    for element in stage.elements:
        nets.update(element.nodes)
    for net in (SUM, OUTPUT, FEEDBACK_PLATES, SAMPLE_PLATES):
        if net not in nets:
            raise CouplingError(f"subcircuit {CELL} has no net {net}")
    for name, net in SPLIT_NAMES.items():
        if name in nets:
            raise CouplingError(f"subcircuit {CELL} has a net {name} beside {net}, so {net} is split")
    return stage


def wiring(stage):
    """Wiring capacitance between each pair of nets (F), keyed by the sorted pair."""
    pairs = {}
    for element in stage.elements:
        if element.kind != "c":
            continue
        if element.params:
            raise CouplingError(f"line {element.line}: {element.name} has parameters ({' '.join(element.params)}), "
                                "which the check does not read")
        try:
            value = parse_capacitance(element.model)
        except CouplingError as error:
            raise CouplingError(f"line {element.line}: {element.name}: {error}") from None
        if value < 0:
            raise CouplingError(f"line {element.line}: {element.name} has a negative capacitance {element.model}")
        pair = tuple(sorted(element.nodes))
        pairs[pair] = pairs.get(pair, 0.0) + value
    return pairs


def units(stage, plates):
    count = 0
    for element in stage.elements:
        if element.kind == "x" and element.model == UNIT and sorted(element.nodes) == sorted((SUM, plates)):
            multiplier = element.param("m", 1.0)
            if multiplier < 1 or not multiplier.is_integer():
                raise CouplingError(f"line {element.line}: {element.name} has m = {multiplier:g}")
            count += int(multiplier)
    if count == 0:
        raise CouplingError(f"subcircuit {CELL} has no {UNIT} unit between {SUM} and {plates}")
    return count


def coupling(stage):
    pairs = wiring(stage)

    def between(net):
        return pairs.get(tuple(sorted((SUM, net))), 0.0)

    sampling, feedback = units(stage, SAMPLE_PLATES), units(stage, FEEDBACK_PLATES)
    return {
        "output": between(OUTPUT),
        "feedback": between(FEEDBACK_PLATES),
        "sample": between(SAMPLE_PLATES),
        "sampling_units": sampling,
        "feedback_units": feedback,
        # the part of sum-nf that the Cs units do not match, so that it moves the gain
        "imbalance": between(FEEDBACK_PLATES) - between(SAMPLE_PLATES) * feedback / sampling,
    }


def check(path):
    try:
        return coupling(read_stage(path))
    except CouplingError as error:
        raise CouplingError(f"{path}: {error}") from None


def femto(value):
    return f"{value * 1e15:.4f} fF"


def report(figures, limit):
    total = figures["output"] + figures["feedback"]
    lines = [
        f"coupling: {SUM}-{OUTPUT} {femto(figures['output'])}, {SUM}-{FEEDBACK_PLATES} "
        f"{femto(figures['feedback'])}, total {femto(total)} (at most {limit * 1e15:g} fF)",
        f"information: {SUM}-{SAMPLE_PLATES} {femto(figures['sample'])}, imbalance {SUM}-{FEEDBACK_PLATES} - "
        f"{SUM}-{SAMPLE_PLATES} * {figures['feedback_units']}/{figures['sampling_units']} "
        f"= {femto(figures['imbalance'])} (not gated)",
    ]
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance from the summing node to vout and the Cf "
                                                 "bottom plates in an extracted mdac netlist")
    parser.add_argument("netlist", help="extracted stage netlist holding subcircuit mdac")
    parser.add_argument("--spec", default=str(SPEC), help="Spec with the coupling budget (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        limit = Spec.load(arguments.spec).coupling
        lines, total = report(check(arguments.netlist), limit)
    except (CouplingError, SpecError) as error:
        print(f"check_coupling: FAIL: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"check_coupling: ERROR: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    if total > limit:
        print(f"check_coupling: FAIL: total {femto(total)} is above {limit * 1e15:g} fF", file=sys.stderr)
        return 1
    print("check_coupling: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
