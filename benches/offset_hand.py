import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import kit
from namset import netlist as reader

GROUPS = {"pair": ("xm1", "xm2"), "sinks": ("xm4", "xm5"), "mirror": ("xm8", "xm9")}
INPUT = "xm1"
VCM = 0.9
KINDS = {"n": "sg13g2_hv_nmos", "p": "sg13g2_hv_pmos"}
MISMATCH = ("delvto_mm", "factuo_mm", "dl_mm", "dw_mm")

# the circuit of benches/offset.sp at tt
UNITY_GAIN = f"""\
vsup vdd 0 3.3
vgnd vss 0 0
iref vdd ibias 10u
vin vinp 0 {VCM}
xdut vdd vss ibias vinp vout vout ota
"""

BENCH = """\
* offset_hand: nominal operating point of the ota in unity gain
.lib cornerMOShv.lib mos_tt
.temp 27
.include {netlist}
{circuit}
.control
op
{prints}
.endc
.end
"""

DEVICES = """\
* offset_hand: each matched device alone at its bias, at l and at l + dl
.lib cornerMOShv.lib mos_tt
.temp 27
{lines}
.control
op
{prints}
.endc
.end
"""


def mismatch_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise kit.KitError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for kind, prefix in KINDS.items():
        for name in MISMATCH:
            found = re.search(rf"^\.param\s+{prefix}_{name}\s*=\s*(\S+)", text, re.M)
            if found is None:
                raise kit.KitError(f"{path} gives no {prefix}_{name}")
            values[kind, name] = float(found.group(1))
    return values


# ports as the unity-gain bench connects them
PORTS = {"vdd": "vdd", "vss": "vss", "ibias": "ibias", "vinp": "vinp", "vinn": "vout", "vout": "vout"}


def node(net):
    return f"v({PORTS[net]})" if net in PORTS else f"v(xdut.{net})"


def instance(device):
    return f"@n.xdut.{device.name}.n{device.model}"


def estimate(netlist, folder, per_finger=False):
    ota = reader.read_subcircuit(netlist, "ota")
    names = [name for group in GROUPS.values() for name in group]
    ota.require(names)
    devices = [ota.device(name) for name in names]
    parameters = mismatch_parameters(kit.models() / "sg13g2_moshv_mismatch.lib")

    # nominal bias of every matched device
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)})
    prints = [f"print {node(net)}" for net in nets]
    prints += [f"print {instance(device)}[{quantity}]" for device in devices for quantity in ("ids", "gm")]
    bench = folder / "ota_op.sp"
    bench.write_text(BENCH.format(netlist=Path(netlist).resolve(), circuit=UNITY_GAIN,
                                  prints="\n".join(prints)))
    values = kit.printed(kit.run(bench, folder))
    volts = {net: values[node(net)] for net in nets}

    # drain current against channel length, each device alone at the same terminal voltages
    dl = {kind: parameters[kind, "dl_mm"] for kind in KINDS}
    lines, prints = [], []
    for device in devices:
        for suffix, extra in (("a", 0.0), ("b", dl[device.kind])):
            name = f"x{device.name}{suffix}"
            terminals = [f"{name}_{pin}" for pin in ("d", "g", "s", "b")]
            for terminal, net in zip(terminals, (device.drain, device.gate, device.source, device.body)):
                lines.append(f"v{terminal} {terminal} 0 {volts[net]:.9g}")
            length = device.l_nm * 1e-9 + extra
            lines.append(f"{name} {' '.join(terminals)} {device.model} w={device.w_nm * 1e-9:.9g} "
                         f"l={length:.9g} ng={device.ng}")
            prints.append(f"print @n.{name}.n{device.model}[ids]")
    alone = folder / "devices.sp"
    alone.write_text(DEVICES.format(lines="\n".join(lines), prints="\n".join(prints)))
    values.update(kit.printed(kit.run(alone, folder)))

    gm_input = values[f"{instance(ota.device(INPUT))}[gm]"]
    rows = []
    for group, members in GROUPS.items():
        terms = {"vt": 0.0, "length": 0.0, "mobility": 0.0}
        for name in members:
            device = ota.device(name)
            area = device.w_nm * device.l_nm * 1e-6
            current = abs(values[f"{instance(device)}[ids]"])
            gm = values[f"{instance(device)}[gm]"]
            slope = abs(values[f"@n.x{name}b.n{device.model}[ids]"] - values[f"@n.x{name}a.n{device.model}[ids]"])
            terms["vt"] += (gm * parameters[device.kind, "delvto_mm"] / math.sqrt(area)) ** 2
            # the kit draws dl and dw once for each instance, whatever its area, so fingers extracted as
            # separate devices average them
            draws = device.ng if per_finger else 1
            terms["length"] += slope ** 2 / draws
            width_term = parameters[device.kind, "dw_mm"] / (device.w_nm * 1e-9)
            terms["mobility"] += current ** 2 * ((parameters[device.kind, "factuo_mm"] / math.sqrt(area)) ** 2
                                                 + draws * width_term ** 2)
        rows.append((group, {term: math.sqrt(value) / gm_input for term, value in terms.items()}))
    total = math.sqrt(sum(value ** 2 for _, terms in rows for value in terms.values()))
    area_only = math.sqrt(sum(terms["vt"] ** 2 + terms["mobility"] ** 2 for _, terms in rows))
    return rows, total, area_only


def main():
    parser = argparse.ArgumentParser(description="hand Pelgrom sum of the ota offset at tt")
    parser.add_argument("netlist", nargs="?", default="build/xschem/ota.spice")
    parser.add_argument("--per-finger", action="store_true",
                        help="each finger a device of its own, as in the extracted netlist")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        rows, total, area_only = estimate(arguments.netlist, Path(folder), arguments.per_finger)
    print(f"{'group':8} {'vt (mV)':>9} {'length (mV)':>12} {'mobility (mV)':>14}")
    for group, terms in rows:
        print(f"{group:8} {terms['vt'] * 1e3:9.3f} {terms['length'] * 1e3:12.3f} {terms['mobility'] * 1e3:14.3f}")
    print(f"sigma_area_only_mv = {area_only * 1e3:.3f}")
    print(f"sigma_hand_mv = {total * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, reader.NetlistError, KeyError) as error:
        print(f"offset_hand: {error}", file=sys.stderr)
        sys.exit(1)
