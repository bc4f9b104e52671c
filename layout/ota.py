import sys
from collections import namedtuple

from namset import netlist as reader
from rules import RING_GAP, TAP, UNIT_GAP, mos_width

DEVICES = [f"xm{number}" for number in range(1, 24)]

# members are (device, ng, unit name) and, in the pair, the side of the gate contacts;
# band lists the source and drain tracks from the bottom up
RowPlan = namedtuple("RowPlan", "name kind members gates tap centre band")

# The inputs, the booster's output and its mirror node carry little current. Their tracks are drawn
# thin to keep their capacitance low.
THIN = ("vinp", "vinn", "vboost", "bd")


def load(path):
    subcircuit = reader.read_subcircuit(path, "ota")
    subcircuit.require(DEVICES)
    extra = sorted(set(subcircuit.devices) - set(DEVICES), key=lambda name: (len(name), name))
    if extra:
        raise reader.NetlistError(f"subcircuit ota has devices the layout does not place: {' '.join(extra)}")
    missing = {"vdd", "vss"} - set(subcircuit.ports)
    if missing:
        raise reader.NetlistError(f"subcircuit ota has no port {' '.join(sorted(missing))}")
    return subcircuit


# the larger parts at the ends
def split(ng, parts):
    base, extra = divmod(ng, parts)
    if base == 0:
        raise reader.NetlistError(f"{ng} fingers cannot be split into {parts} parts")
    counts = [base] * parts
    for index in range(extra):
        counts[index // 2 if index % 2 == 0 else parts - 1 - index // 2] += 1
    return counts


def width(members):
    return sum(mos_width(mos.l_nm, ng) for mos, ng, *_ in members) + UNIT_GAP * (len(members) - 1)


def pair_order(ng):
    if ng % 2:
        raise reader.NetlistError(f"the input pair has ng = {ng}; a common-centroid ABBA row needs an even ng")
    fingers = 2 if ng % 4 == 0 else 1
    count = ng // fingers
    half = ("ABBA" * count)[:count]
    return fingers, half + half[::-1]


def plan(subcircuit):
    device = subcircuit.device

    def whole(name):
        return [(device(name), device(name).ng, name)]

    def interleave(first, second, pattern):
        a, b = device(first), device(second)
        # fewer parts for devices with few fingers
        while len(pattern) > 2 and pattern.count("A") > min(a.ng, b.ng):
            pattern = pattern[:len(pattern) // 2]
        parts = pattern.count("A")
        units = {"A": [(a, ng, f"{first}_{index}") for index, ng in enumerate(split(a.ng, parts))],
                 "B": [(b, ng, f"{second}_{index}") for index, ng in enumerate(split(b.ng, parts))]}
        return [units[letter].pop(0) for letter in pattern]

    xm1, xm2 = device("xm1"), device("xm2")
    if xm1.ng != xm2.ng:
        raise reader.NetlistError(f"the input pair differs in ng ({xm1.ng} and {xm2.ng}); it cannot be interdigitated")
    fingers, sequence = pair_order(xm1.ng)
    pair, counters = [], {"A": 0, "B": 0}
    for letter in sequence:
        name = "xm1" if letter == "A" else "xm2"
        pair.append((device(name), fingers, f"{name}_{counters[letter]}", "top" if letter == "A" else "bottom"))
        counters[letter] += 1
    # shorted end fingers, so that no unit of the pair sits at an edge
    dummy = reader.Mosfet("dummy", "vdd", "vdd", "vdd", "vdd", xm1.model, xm1.finger_nm, xm1.l_nm, 1)
    pair = [(dummy, 1, "dummy_0", "top", True)] + pair + [(dummy, 1, "dummy_1", "bottom", True)]

    sinks = interleave("xm4", "xm5", "ABBABAAB")
    xm3 = [(device("xm3"), ng, f"xm3_{index}") for index, ng in enumerate(split(device("xm3").ng, 2))]
    # the boosted cascode's gates face the pair, over which the booster's output comes down
    cascodes_n = [member + ("top" if member[0].name == "xm7" else "bottom",)
                  for member in interleave("xm6", "xm7", "ABBA")]
    cascodes_p = interleave("xm10", "xm11", "ABBA")
    mirror = interleave("xm8", "xm9", "ABBA")
    booster = interleave("xm13", "xm14", "ABBA")
    fold = whole("xm23") + whole("xm15") + whole("xm16") + cascodes_n + whole("xm17") + whole("xm18") + whole("xm20")
    # The booster pair sits in the source row, the PMOS row nearest the cascode M7 that it drives,
    # so that the wire from its output to the gates of M7 crosses only the pair. It has as many
    # units on either side, and its tail is one unit away.
    source = xm3[:1] + whole("xm19") + whole("xm22") + booster + whole("xm21") + whole("xm12") + xm3[1:]
    widest = max(width(source), width(fold), width(sinks[:4]), width(pair) + 2 * (RING_GAP + TAP))
    # the PMOS cascodes flank the mirror unless that makes the widest row
    if width(mirror + cascodes_p) <= widest:
        top_rows = [RowPlan("mirror", "p", cascodes_p[:2] + mirror + cascodes_p[2:], "top", "bottom", None,
                            ["pa", "na", "vdd", "vout", "pb"])]
    else:
        top_rows = [RowPlan("mirror", "p", mirror, "top", "bottom", None, ["pa", "vdd", "pb"]),
                    RowPlan("cascode", "p", cascodes_p, "bottom", None, None, ["pa", "na", "vout", "pb"])]

    # Each half of a matched pair sees the same band tracks. The booster's output runs along the
    # edges of the source and fold rows that face the pair. In the fold row the drain strip of M16
    # crosses the band to it, and the short ibias track takes the top of the band, so that no long
    # track runs beneath it.
    rows = top_rows + [
        RowPlan("source", "p", source, "bottom", None, None, ["vboost", "bd", "tail"]),
        RowPlan("pair", "p", pair, None, None, None, ["fb", "tail", "fa"]),
        RowPlan("fold", "n", fold, "bottom", "bottom", (cascodes_n[0][2], cascodes_n[-1][2]),
                ["na", "fa", "vss", "fb", "vout", "bd", "vbnc", "vbp", "vbpc", "ibias"]),
        RowPlan("sink_upper", "n", sinks[:4], "top", "bottom", None, ["fa", "vss", "fb"]),
        RowPlan("sink_lower", "n", sinks[4:], "bottom", None, None, ["fa", "vss", "fb"]),
    ]
    rows = [row for row in rows if row.members]

    for row in rows:
        supply = "vss" if row.kind == "n" else "vdd"
        for mos, *_ in row.members:
            if mos.kind != row.kind:
                raise reader.NetlistError(f"{mos.name} is not a {row.kind}mos device but is placed in row {row.name}")
            if mos.body != supply:
                raise reader.NetlistError(f"{mos.name} has its body on {mos.body}; the layout ties every "
                                          f"{row.kind}mos body to {supply}")
    return rows


def build(subcircuit, gds):
    import pya
    import draw

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw.Canvas(layout, layout.create_cell("ota"))
    pair_cell = draw.Canvas(layout, layout.create_cell("ota_pair"))
    pair_cell.cache = top.cache

    rows = []
    for step in plan(subcircuit):
        units = [draw.Unit(name, mos, ng, *side) for mos, ng, name, *side in step.members]
        if step.name == "pair":
            row = draw.RingedRow(step.name, step.kind, units, centre=step.centre, band=step.band, thin=THIN)
            row.build(pair_cell)
        else:
            row = draw.Row(step.name, step.kind, units, gates=step.gates, tap=step.tap, centre=step.centre,
                           band=step.band, thin=THIN)
            row.build(top)
        row.place_x(0)
        rows.append(row)
    draw.stack(rows)

    tracks = [track for row in rows for track in row.tracks.values()]
    for row in rows:
        row.draw()
    pair = next(row for row in rows if row.name == "pair")
    pair.draw_ring()
    draw.draw_wells(rows, top)
    left = min(row.left for row in rows)
    right = max(row.right for row in rows)
    # the output stays off the inputs, which the stage's summing node reaches
    keep_out = {"vout": [(pair.ring_outer.left, pair.ring_outer.right)]}
    # the supplies carry the whole 0.3 mA, the folding nodes and the tail about 0.13 mA
    widths = {"vdd": 1500, "vss": 1500, "tail": 1000, "fa": 1000, "fb": 1000}
    # the booster's output keeps clear of other columns, because its capacitance slows the booster
    spaces = {"vboost": 2000}
    columns = draw.place_columns(tracks, left, right, widths, keep_out, spaces)
    draw.draw_tracks(tracks, columns, top)
    for port in subcircuit.ports:
        draw.label(top, tracks, port)

    top.cell.insert(pya.CellInstArray(pair_cell.cell.cell_index(), pya.Trans()))

    draw.write(layout, gds, "ota")
    box = top.cell.dbbox()
    print(f"ota: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {gds}")


if __name__ == "__main__":
    source = globals().get("netlist", "build/xschem/ota.spice")
    target = globals().get("gds", "build/gds/ota.gds")
    try:
        build(load(source), target)
    except (reader.NetlistError, RuntimeError) as error:
        print(f"ota.py: {error}", file=sys.stderr)
        sys.exit(1)
