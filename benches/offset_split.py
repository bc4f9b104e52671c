import argparse
import math
import sys
import tempfile
from pathlib import Path

import kit
import offset_hand
from offset_hand import reader

DECK = """\
* offset_split: ota offset in unity gain with one device moved by one sigma at a time
.lib cornerMOShv.lib mos_tt
.temp 27
.option reltol=1e-6 vntol=1e-9
.param {parameters}
.subckt ota {ports}
{devices}
.ends
{circuit}
.control
op
print v(vout)
{steps}
.endc
.end
"""


def split(netlist, folder):
    ota = reader.read_subcircuit(netlist, "ota")
    parameters = offset_hand.mismatch_parameters(kit.models() / "sg13g2_moshv_mismatch.lib")
    names = sorted(ota.devices, key=lambda name: int(name[2:]) if name[2:].isdigit() else 0)

    # threshold as a source in series with the gate, length as a parameter of the instance
    lines, settings, steps = [], [], []
    for name in names:
        device = ota.device(name)
        tag = name[2:] if name.startswith("xm") else name
        lines.append(f"{name} {device.drain} g_{tag} {device.source} {device.body} {device.model} "
                     f"w={device.w_nm * 1e-9:.9g} l={{{device.l_nm * 1e-9:.9g}+dl_{tag}}} ng={device.ng}")
        lines.append(f"vt_{tag} g_{tag} {device.gate} {{dvt_{tag}}}")
        settings.append(f"dvt_{tag}=0 dl_{tag}=0")
        sigma_vt = parameters[device.kind, "delvto_mm"] / math.sqrt(device.w_nm * device.l_nm * 1e-6)
        for kind, value in (("dvt", sigma_vt), ("dl", parameters[device.kind, "dl_mm"])):
            for sign in (1, -1):
                steps += [f"alterparam {kind}_{tag}={sign * value:.6g}", "reset", "op", "print v(vout)"]
            steps.append(f"alterparam {kind}_{tag}=0")
    deck = folder / "split.sp"
    deck.write_text(DECK.format(parameters=" ".join(settings), ports=" ".join(ota.ports), devices="\n".join(lines),
                                circuit=offset_hand.UNITY_GAIN, steps="\n".join(steps)))
    output = kit.run(deck, folder)

    outputs = kit.printed_all(output, "v(vout)")
    if len(outputs) != 1 + 4 * len(names):
        raise kit.KitError(f"{deck} printed {len(outputs)} operating points, not {1 + 4 * len(names)}")

    # central differences, because the sinks sit near the edge of saturation and answer unevenly
    nominal = outputs[0]
    rows = []
    for index, name in enumerate(names):
        up, down, longer, shorter = (value - nominal for value in outputs[1 + 4 * index:5 + 4 * index])
        rows.append((name, abs(up - down) / 2, abs(longer - shorter) / 2, up, down))
    total = math.sqrt(sum(vt ** 2 + length ** 2 for _, vt, length, *_ in rows))
    return rows, total


def main():
    parser = argparse.ArgumentParser(description="one-sigma offset shift of the ota from each device at tt")
    parser.add_argument("netlist", nargs="?", default="build/xschem/ota.spice")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        rows, total = split(arguments.netlist, Path(folder))
    print(f"{'device':8} {'vt (mV)':>9} {'length (mV)':>12} {'vt +1 sigma':>12} {'vt -1 sigma':>12}")
    for name, vt, length, up, down in rows:
        print(f"{name:8} {vt * 1e3:9.3f} {length * 1e3:12.3f} {up * 1e3:12.3f} {down * 1e3:12.3f}")
    print(f"sigma_split_mv = {total * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, reader.NetlistError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        sys.exit(1)
