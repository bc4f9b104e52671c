import os
import re
import sys

import headroom
import kit

LEVELS = {0.3: "low", 0.9: "mid", 1.5: "high"}
PORTS = ("vdd", "vss", "ibias", "vinp", "vinn", "vout")

# a node between two saturated current sources sits at 290 kohm or more (rd of the earlier ota),
# the largest node of this ota at 59 kohm (the diode vbpc at ss_hot). a source pushed out of saturation
# pins its node near a rail at a lower impedance, which the margin check catches instead
IMPEDANCE_LIMIT = 130e3

# m7 shares the 0.3 V under vout with the sink m5, which the booster keeps in saturation, so m7 may
# sit below its vdss there
EXCUSED_LEVEL = 0.3
EXCUSED_ROLE = headroom.BRANCH["m7"]

DECK = """\
* operating point: node voltages and impedances and device margins of the ota with the output held at {level} v
.include {header}
.include {netlist}
{circuit}

* zero-valued probes for the impedance of each node to ground
{probes}

.control
alter vlevel dc = {shift}
op
print v(vout)
{prints}
{impedances}
.endc

.end
"""


class OperatingPointError(Exception):
    pass


def inner_nodes(devices):
    nodes = set()
    for _, _, gate, channel, _ in devices:
        nodes.update(channel | {gate})
    nodes -= set(PORTS)
    odd = sorted(node for node in nodes if not re.fullmatch(r"[a-z][a-z0-9_]*", node))
    if odd:
        raise OperatingPointError(f"nets {', '.join(odd)} cannot be probed by name")
    return sorted(nodes)


def working(devices):
    # dummies have drain and source on one net and carry no current
    return [device for device in devices if len(device[3]) == 2]


def role(device):
    _, model, gate, channel, _ = device
    return f"{device[0]} ({model[-4:]}, gate {gate}, {' to '.join(sorted(channel))})"


def deck(level, header, netlist, devices, nodes):
    prints = [f"print v(xdut.{node})" for node in nodes]
    prints += [f"print {headroom.probe(name, model, quantity)}"
               for name, model, *_ in working(devices) for quantity in ("vds", "vdss")]
    impedances = [f"tf v(xdut.{node}) iprobe_{node}\nlet z_{node} = transfer_function\nprint z_{node}"
                  for node in nodes]
    probes = [f"iprobe_{node} 0 xdut.{node} dc 0" for node in nodes]
    return DECK.format(level=level, header=header.resolve(), netlist=netlist.resolve(),
                       circuit=headroom.ota_ac_circuit(), probes="\n".join(probes), shift=headroom.VCM - level,
                       prints="\n".join(prints), impedances="\n".join(impedances))


def read_point(output, level, devices, nodes):
    values = kit.printed(output)

    def value(name, what):
        if name not in values:
            raise OperatingPointError(f"ngspice printed no {name} ({what}) at {level} V")
        return values[name]

    vout = value("v(vout)", "the output")
    if abs(vout - level) > 0.01:
        raise OperatingPointError(f"the servo left vout at {vout:.4f} V, more than 10 mV from {level} V")
    voltages = {node: value(f"v(xdut.{node})", f"voltage of {node}") for node in nodes}
    impedances = {node: value(f"z_{node}", f"impedance of {node}") for node in nodes}
    margins = []
    for device in working(devices):
        name, model, *_ = device
        vds = abs(value(headroom.probe(name, model, "vds"), f"vds of {name}"))
        vdss = abs(value(headroom.probe(name, model, "vdss"), f"vdss of {name}"))
        margins.append((vds - vdss, vds, vdss, device))
    return vout, voltages, impedances, margins


def excused(device, level):
    return level == EXCUSED_LEVEL and device[1:4] == EXCUSED_ROLE


def least_margin(margins, level):
    held = [row for row in margins if not excused(row[3], level)]
    if not held:
        raise OperatingPointError(f"no device is held to its saturation voltage at {level} V")
    return min(held, key=lambda row: row[0])


def failures(point, level, corner):
    _, voltages, impedances, margins = point
    found = []
    for node, impedance in impedances.items():
        where = f"node {node} at {corner}, {level} V: {impedance / 1e3:.1f} kohm to ground"
        if not impedance > 0:
            found.append(f"{where}, not positive, so its operating point is unstable")
        elif not impedance < IMPEDANCE_LIMIT:
            found.append(f"{where}, above {IMPEDANCE_LIMIT / 1e3:g} kohm, so its DC level "
                         f"({voltages[node]:.3f} V) is undefined")
    for margin, vds, vdss, device in margins:
        if not margin >= 0 and not excused(device, level):
            found.append(f"device {role(device)} at {corner}, {level} V: VDS {vds * 1e3:.1f} mV is "
                         f"{-margin * 1e3:.1f} mV below its vdss of {vdss * 1e3:.1f} mV")
    return found


def least_overall(points):
    rows = [least_margin(point[3], level) + (level,) for level, point in points.items()]
    return min(rows, key=lambda row: row[0])


def largest_impedance(points):
    rows = [(impedance, node, level) for level, point in points.items() for node, impedance in point[2].items()]
    if not rows:
        raise OperatingPointError("the ota has no inner node")
    return max(rows, key=lambda row: abs(row[0]))


def report(level, point):
    vout, voltages, impedances, margins = point
    tag = LEVELS[level]
    print(f"level {level} V")
    print(f"vout_op = {vout:.6f}")
    for node in voltages:
        print(f"{node}_{tag}_v = {voltages[node]:.5f}")
        print(f"{node}_{tag}_kohm = {impedances[node] / 1e3:.4g}")
    for margin, vds, vdss, device in sorted(margins, key=lambda row: row[0]):
        note = ", excused" if excused(device, level) else ""
        print(f"  {role(device)}: vds {vds * 1e3:.1f} mV, vdss {vdss * 1e3:.1f} mV, "
              f"margin {margin * 1e3:+.1f} mV{note}")
    margin, _, _, device = least_margin(margins, level)
    print(f"least margin at {level} V in {role(device)}")
    print(f"margin_{tag}_mv = {margin * 1e3:.2f}")
    cascode = [row for row in margins if excused(row[3], level)]
    if cascode:
        margin, _, _, device = min(cascode, key=lambda row: row[0])
        print(f"boosted cascode at {level} V, held to no margin, least in {role(device)}")
        print(f"cascode_{tag}_margin_mv = {margin * 1e3:.2f}")


def main():
    header, netlist, folder = kit.signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise OperatingPointError("SIGNOFF_CORNER is not set; the bench runs under signoff")

    devices = headroom.read_ota(netlist.read_text())
    nodes = inner_nodes(devices)
    points = {}
    for level in LEVELS:
        path = folder / f"operating_point_{level}.sp"
        path.write_text(deck(level, header, netlist, devices, nodes))
        points[level] = read_point(kit.run(path, folder), level, devices, nodes)
        report(level, points[level])

    margin, _, _, device, level = least_overall(points)
    print(f"least margin in {role(device)} at {level} V")
    print(f"least_margin_mv = {margin * 1e3:.2f}")
    impedance, node, level = largest_impedance(points)
    print(f"largest impedance at {node} at {level} V")
    print(f"largest_impedance_kohm = {impedance / 1e3:.4g}")

    found = [message for level, point in points.items() for message in failures(point, level, corner)]
    if found:
        raise OperatingPointError("\n".join(found))


if __name__ == "__main__":
    try:
        main()
    except (OperatingPointError, headroom.HeadroomError, kit.KitError) as error:
        print(f"operating_point: {error}", file=sys.stderr)
        sys.exit(1)
