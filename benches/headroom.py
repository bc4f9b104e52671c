import re
import sys
from pathlib import Path

import kit
from namset import netlist as reader

LEVEL = 0.3
VCM = 0.9
MODELS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}

# output branch of the ota, found by gate net and channel nets because an extracted netlist
# renumbers the fingers and orders source and drain by geometry
BRANCH = {
    "m5": ("sg13_hv_nmos", "ibias", {"fb", "vss"}),
    "m7": ("sg13_hv_nmos", "vboost", {"vout", "fb"}),
    "m11": ("sg13_hv_pmos", "vbpc", {"vout", "pb"}),
    "m9": ("sg13_hv_pmos", "na", {"pb", "vdd"}),
}

BENCH = Path(__file__).resolve().parent / "ota_ac.sp"

DECK = """\
* headroom: output-branch vds and vdsat of the ota with the output held at {level} v
.include {header}
.include {netlist}
{circuit}
.control
alter vlevel dc = {shift}
op
print v(vout)
{prints}
.endc

.end
"""


class HeadroomError(Exception):
    pass


def read_ota(text):
    devices = []
    inside = found = False
    try:
        lines = reader.logical_lines(text)
    except reader.NetlistError as error:
        raise HeadroomError(str(error)) from None
    for number, line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ota"
            found = found or inside
            continue
        if not inside:
            continue
        if fields[0] == ".ends":
            inside = False
        elif fields[0][0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) != 5 or nodes[4] not in MODELS:
                raise HeadroomError(f"line {number}: not a kit MOSFET with four nodes, so the netlist is "
                                    f"garbled or not flat: {line}")
            width = re.search(r"\bw=([\d.e+-]+)u\b", line.lower())
            if width is None:
                raise HeadroomError(f"line {number}: no width in micrometres: {line}")
            drain, gate, source, _, model = nodes
            devices.append((fields[0], model, gate, {drain, source}, float(width.group(1))))
        elif fields[0][0] not in "cr":
            raise HeadroomError(f"line {number}: unexpected element in subcircuit ota: {line}")
    if not found:
        raise HeadroomError("the netlist has no subcircuit ota")
    if inside:
        raise HeadroomError("subcircuit ota has no .ends")
    return devices


# the circuit of the ota_ac bench, so that both benches see one operating point
def ota_ac_circuit(path=BENCH):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise HeadroomError(f"cannot read {path}: {error.strerror}") from None
    if ".control" not in lines or not any(line.startswith("vlevel ") for line in lines):
        raise HeadroomError(f"{path} has no servo source vlevel before a .control section")
    return "\n".join(lines[1:lines.index(".control")])


def branch_fingers(devices):
    fingers = {}
    for role, (model, gate, channel) in BRANCH.items():
        fingers[role] = [device for device in devices
                         if device[1] == model and device[2] == gate and device[3] == channel]
        if not fingers[role]:
            raise HeadroomError(f"no {model} with its gate on {gate} between {' and '.join(sorted(channel))} "
                                f"({role} of the output branch)")
    return fingers


def probe(name, model, quantity):
    return f"@n.xdut.{name}.{MODELS[model]}[{quantity}]"


def least_margin(fingers, values):
    rows = []
    for name, model, *_ in fingers:
        vds = abs(values[probe(name, model, "vds")])
        vdsat = abs(values[probe(name, model, "vdss")])
        rows.append((vds - vdsat, vds, vdsat, name))
    return min(rows)


def main():
    header, netlist, folder = kit.signoff_paths()

    fingers = branch_fingers(read_ota(netlist.read_text()))
    prints = [f"print {probe(name, model, quantity)}"
              for role in fingers for name, model, *_ in fingers[role] for quantity in ("vds", "vdss")]
    deck = folder / "headroom.sp"
    deck.write_text(DECK.format(level=LEVEL, header=header, netlist=netlist, circuit=ota_ac_circuit(),
                                shift=VCM - LEVEL, prints="\n".join(prints)))
    output = kit.run(deck, folder)
    (folder / "headroom.out").write_text(output)
    values = kit.printed(output)
    if "v(vout)" not in values:
        raise HeadroomError("ngspice printed no operating point")
    vout = values["v(vout)"]
    if abs(vout - LEVEL) > 0.01:
        raise HeadroomError(f"the servo left vout at {vout:.4f} V, more than 10 mV from {LEVEL} V")
    try:
        margins = {role: least_margin(fingers[role], values) for role in fingers}
    except KeyError as missing:
        raise HeadroomError(f"ngspice printed no {missing.args[0]}") from None

    print(f"vout_op = {vout:.6f}")
    for role, (margin, vds, vdsat, name) in margins.items():
        width = sum(device[4] for device in fingers[role])
        print(f"{role}: {len(fingers[role])} devices, {width:g} um in all, least margin in {name}")
        print(f"{role}_vds_mv = {vds * 1000:.2f}")
        print(f"{role}_vdsat_mv = {vdsat * 1000:.2f}")
        print(f"{role}_margin_mv = {margin * 1000:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (HeadroomError, kit.KitError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
