import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from namset import netlist as reader
from namset import ota
import kit
import stage_netlist

GAIN = 4
BAND = ("1k", "10g")
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "mdac.limits.toml"
CHARGE_CAPACITOR = 1e-6
# the fold nodes are the drains of the pair, gated by vcm (M1, whose sink is M4) and by sum (M2 and M5)
PAIR_GATES = {"m4": "vcm", "m5": stage_netlist.SUM}

CIRCUIT = """\
* the start ramps the supply up from rest; dc and ac analyses take the dc value
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 10u
vcm vcm 0 0.9
vin vin 0 0.6 ac 1
vdac vdac 0 0.5 ac 1
cload vout 0 0.5p
xdut vdd vss vin vdac vcm ibias p1 p1e p2 vout mdac
"""
SAMPLING_CIRCUIT = CIRCUIT + "vp1 p1 0 {vdd}\nvp1e p1e 0 {vdd}\nvp2 p2 0 0\n"
AMPLIFYING_CIRCUIT = CIRCUIT + "vp1 p1 0 0\nvp1e p1e 0 0\nvp2 p2 0 {vdd}\n"

SAMPLING = """\
* noise: charge on sum at the end of the sampling phase
.include {header}
.include {netlist}
{circuit}{start}.control
op
noise v(xdut.charge) vin dec 50 {low} {high}
let charge_gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let charge_rms = onoise_total
print charge_gain charge_rms
.endc
.end
"""

AMPLIFYING = """\
* noise: output of the amplification phase with vout held at {level:g} v
.include {header}
.include {netlist}
{circuit}{start}.control
op
let vout_op = v(vout)
print vout_op
noise v(vout) vdac dec 50 {low} {high} 1
setplot noise2
print all
.endc
.end
"""

# ngspice's integrated part of one noise source of one device; the device's own line without a source
# does not add up with the others for the kit's osdi devices, so only the sources are summed
SOURCE = re.compile(rf"^onoise_total_\w\.xdut\.(\w+)\.\w+?_(?:flicker|i\w+|r\w+|thermal|1overf|shot)\s*=\s*(\S+)\s*$",
                    re.M)
# ota devices by group, the rest of the stage by kind
GROUPS = {name: role for role, names in ota.ROLES.items() for name in names}
GROUPS.update({name: "booster" for name in ("M12", *ota.BOOSTER)})
GROUPS.update({f"M{number}": "bias" for number in range(17, 24)})
GROUP_ORDER = ("pair", "tail", "sink", "cascode_n", "mirror_p", "cascode_p", "booster", "bias", "switches",
               "capacitors", "other")
PARTS_TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def number(text, what, deck):
    try:
        found = float(text)
    except ValueError:
        found = math.nan
    if not math.isfinite(found):
        raise NoiseError(f"{deck}: {what} = {text} is not a number")
    return found


def value(output, name, deck):
    found = [text for printed, text in kit.PRINTED.findall(output) if printed.lower() == name]
    if len(found) != 1:
        raise NoiseError(f"{deck}: ngspice printed {len(found)} values of {name}, not one")
    return number(found[0], name, deck)



def sampled_noise(charge_rms, charge_gain):
    """Input-referred rms noise of the charge frozen on sum: the meter reads Q / 1 uF, and a volt on
    vin moves (Cs + Cf) of charge, so the ratio of the two is Q / (Cs + Cf)."""
    if not charge_gain > 0:
        raise NoiseError(f"vin moves no charge onto sum (gain {charge_gain:g}), so sum is not sampled")
    return charge_rms / charge_gain


def device_parts(output, deck):
    """Integrated output noise power of every element of the stage."""
    parts = {}
    for name, text in SOURCE.findall(output):
        parts[name] = parts.get(name, 0.0) + number(text, f"the noise of {name}", deck) ** 2
    if not parts:
        raise NoiseError(f"{deck}: ngspice printed no noise part of any device")
    return parts


def check_parts(parts, total, deck):
    summed = math.sqrt(sum(parts.values()))
    if abs(summed / total - 1) > PARTS_TOLERANCE:
        raise NoiseError(f"{deck}: the parts of the devices add up to {summed:.4g} V, not the total {total:.4g} V")


def group(name):
    if name.endswith("_xota"):
        return GROUPS.get(name[:-len("_xota")].removeprefix("x").upper(), "other")
    if name.startswith("xm"):
        return "switches"
    if name.startswith("xc"):
        return "capacitors"
    return "other"


def sinks(stage):
    """The nmos devices from each fold node to vss, found from the pair's terminals, so that every
    finger of an extracted sink is counted."""
    mos = [element for element in stage.elements if reader.is_mos(element)]
    pair = {side: [element for element in mos if element.nodes[1] == gate and element.model == "sg13_hv_pmos"]
            for side, gate in PAIR_GATES.items()}
    if not all(pair.values()):
        raise NoiseError(f"no pmos has its gate on {' or '.join(g for s, g in PAIR_GATES.items() if not pair[s])}")
    terminals = {side: {node for element in devices for node in element.nodes[0::2]} for side, devices in pair.items()}
    tail = terminals["m4"] & terminals["m5"]
    if len(tail) != 1:
        raise NoiseError(f"the two halves of the pair share {len(tail)} nodes, not one tail")
    found = {}
    for side, nodes in terminals.items():
        folds = nodes - tail
        found[side] = [element.name for element in mos if element.model == "sg13_hv_nmos"
                       and set(element.nodes[0::2]) & folds and "vss" in element.nodes[0::2]]
        if not found[side]:
            raise NoiseError(f"no nmos runs from {', '.join(sorted(folds))} to vss")
    return found


def run_sampling(header, flat, folder, start=""):
    """Input-referred sampled noise (V rms) and the capacitance that vin charges, from a flat stage
    that holds the charge meter; start holds the node sets of the operating point."""
    deck = folder / "noise_sampling.sp"
    deck.write_text(SAMPLING.format(header=header, netlist=flat, circuit=SAMPLING_CIRCUIT, start=start,
                                    low=BAND[0], high=BAND[1]))
    output = kit.run(deck, folder)
    stage_netlist.check_direct(output, deck.name)
    charge_gain = value(output, "charge_gain", deck.name)
    charge_rms = value(output, "charge_rms", deck.name)
    return sampled_noise(charge_rms, charge_gain), charge_gain * CHARGE_CAPACITOR


def run_amplifying(header, flat, folder, level, sinks, start=""):
    """vout at the operating point, the output noise (V rms) and the part of each group of devices
    and of each side's sinks."""
    deck = folder / f"noise_{level:g}.sp"
    deck.write_text(AMPLIFYING.format(header=header, netlist=flat, circuit=AMPLIFYING_CIRCUIT, start=start,
                                      level=level, low=BAND[0], high=BAND[1]))
    output = kit.run(deck, folder)
    stage_netlist.check_direct(output, deck.name)
    vout = value(output, "vout_op", deck.name)
    total = value(output, "onoise_total", deck.name)
    devices = device_parts(output, deck.name)
    check_parts(devices, total, deck.name)
    parts = {}
    for name, power in devices.items():
        parts[group(name)] = parts.get(group(name), 0.0) + power
    for side, names in sinks.items():
        missing = [name for name in names if name not in devices]
        if missing:
            raise NoiseError(f"{deck.name}: ngspice printed no noise of {', '.join(missing)}")
        parts[f"sink_{side}"] = sum(devices[name] for name in names)
    return vout, total, {name: math.sqrt(power) for name, power in parts.items()}


def worst_level(parts):
    return max(parts, key=parts.get)


def noise_limit(path=LIMITS):
    """The noise row's maximum in uV, for the margin that the bench prints beside its figure."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise NoiseError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == "noise"]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)) or found[0].get("unit") != "uV":
        raise NoiseError(f"{path} has no single noise row with a maximum in uV")
    return float(found[0]["max"])


def main(argv=None):
    argparse.ArgumentParser(description="sampled and amplification-phase noise of the mdac stage, "
                                        "run by signoff").parse_args(argv)
    header, netlist, folder = kit.signoff_paths()
    limit = noise_limit()
    text = netlist.read_text()
    stage = stage_netlist.flat_stage(text)
    sides = sinks(stage)
    nodes = stage_netlist.start_nodes(stage)

    copy, moved = stage_netlist.stage_copy(text, charge=True, source=str(netlist))
    flat = folder / "stage_sampling.spice"
    flat.write_text(copy)
    start, _ = stage_netlist.start(header, SAMPLING_CIRCUIT, copy, nodes, folder, "noise_sampling",
                                  "noise in the sampling phase")
    sampled, capacitance = run_sampling(header, flat, folder, start)
    print(f"charge_switches = {moved[0]}")
    print(f"sampling_capacitance_ff = {capacitance * 1e15:.4f}")
    print(f"sampled_noise_uv = {sampled * 1e6:.4f}")

    parts = {}
    for name, level in stage_netlist.LEVELS.items():
        copy, _ = stage_netlist.stage_copy(text, level, source=str(netlist))
        flat = folder / f"stage_{level:g}.spice"
        flat.write_text(copy)
        start, _ = stage_netlist.start(header, AMPLIFYING_CIRCUIT, copy, nodes, folder, f"noise_{level:g}",
                                      f"noise at {level:g} v")
        vout, total, groups = run_amplifying(header, flat, folder, level, sides, start)
        print(f"vout_op = {vout:.6f}")
        stage_netlist.check_level(vout, level)
        parts[name] = total / GAIN
        print(f"amplifier_{name}_uv = {parts[name] * 1e6:.4f}")
        print(f"input_noise_{name}_uv = {math.hypot(sampled, parts[name]) * 1e6:.4f}")
        for group_name in GROUP_ORDER:
            if group_name in groups:
                print(f"{group_name}_{name}_uv = {groups[group_name] / GAIN * 1e6:.4f}")
        if name == "mid":
            for side in sides:
                print(f"sink_{side}_uv = {groups['sink_' + side] / GAIN * 1e6:.4f}")

    amplifier = parts[worst_level(parts)]
    print(f"amplifier_noise_uv = {amplifier * 1e6:.4f}")
    total = math.hypot(sampled, amplifier) * 1e6
    print(f"input_noise_uv = {total:.4f}")
    print(f"noise_margin_uv = {limit - total:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, stage_netlist.StageError, kit.KitError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
