import os
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

from namset import netlist as reader

CELL = "mdac_caps"
SUBCIRCUIT = "mdac"
MODEL = "cap_cmim"
TOP_NET = "sum"
BOTTOM_NETS = {"ns": "S", "nf": "F"}

LAYERS = {
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2),
}
SIDES = ("left", "right", "top", "bottom")

# sizes in nm, from the SG13G2 layout rules
RIM = 600             # Metal5 beyond MIM, as the PCell draws it (MIM.c)
NARROW = 600          # Metal5 plate to plate, the wide-metal space of Mn.f
TM1_WIDTH = 1640      # TM1.a
TM1_SPACE = 1640      # TM1.b
TIE_WIDTH = 2520      # two TopVia1 with their TopMetal1 enclosure
TOPVIA = dict(size=420, space=420)
VIA4 = dict(size=190, space=220, columns=2, rows=4)
VIA4_EXTENT = (VIA4["columns"] * VIA4["size"] + (VIA4["columns"] - 1) * VIA4["space"],
               VIA4["rows"] * VIA4["size"] + (VIA4["rows"] - 1) * VIA4["space"])
TRACK = 1000          # Metal4 from a unit to its bar
TRACK_OFFSET = 1000   # nf and ns tracks either side of a column's middle
BAR = 2000            # Metal4 bars, trunks and exits
PORT_DEPTH = 1000

Units = namedtuple("Units", "width_nm length_nm cs cf")


class ArrayError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise reader.NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    circuits = reader.read_circuits(text)
    if SUBCIRCUIT not in circuits:
        raise reader.NetlistError(f"{path} has no subcircuit {SUBCIRCUIT}")

    sizes, counts = {}, dict.fromkeys(BOTTOM_NETS, 0)
    for element in circuits[SUBCIRCUIT].elements:
        if element.kind != "x" or element.model != MODEL:
            continue
        nodes = element.nodes
        # a cap_cmim on none of the array's nets (a decoupling capacitor) is not part of it
        if not {TOP_NET, *BOTTOM_NETS} & set(nodes):
            continue
        if len(nodes) != 2 or nodes[0] != TOP_NET or nodes[1] not in BOTTOM_NETS:
            raise reader.NetlistError(
                f"line {element.line}: {element.name} joins {' and '.join(nodes)}; a unit of the array has its "
                f"top plate (PLUS) on {TOP_NET} and its bottom plate on {' or '.join(BOTTOM_NETS)}")
        multiplier = element.param("m", 1.0)
        if multiplier != 1:
            raise reader.NetlistError(f"line {element.line}: {element.name} has m = {multiplier:g}; the array "
                                      "draws only m = 1, so each unit must be its own instance")
        sizes[element.name] = (reader.to_nm(element.param("w"), f"w of {element.name}"),
                               reader.to_nm(element.param("l"), f"l of {element.name}"))
        counts[nodes[1]] += 1

    if not sizes:
        raise reader.NetlistError(f"subcircuit {SUBCIRCUIT} in {path} has no {MODEL} units on {TOP_NET}")
    for net, count in counts.items():
        if count == 0:
            raise reader.NetlistError(f"subcircuit {SUBCIRCUIT} in {path} has no unit from {TOP_NET} to {net}")
    first = next(iter(sizes))
    for name, size in sizes.items():
        if size != sizes[first]:
            raise reader.NetlistError(
                f"{name} is {size[0] / 1000:g} x {size[1] / 1000:g} um but {first} is {sizes[first][0] / 1000:g} x "
                f"{sizes[first][1] / 1000:g} um; every unit of the array must be the same size")
    width, length = sizes[first]
    return Units(width, length, counts["ns"], counts["nf"])


def plan(cs_count, cf_count, rows=4, columns=6):
    if rows < 1 or columns < 1:
        raise ArrayError(f"a core of {rows} x {columns} units is empty")
    if cs_count < 1 or cf_count < 1 or cs_count + cf_count != rows * columns:
        raise ArrayError(f"{cs_count} Cs and {cf_count} Cf units do not fill a core of {rows} x {columns} units")
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    if cf_count % 2 and centre is None:
        raise ArrayError(f"{cf_count} Cf units cannot lie point-symmetric in a core of {rows} x {columns} units, "
                         "which has no centre unit")

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    # inner rows first, then one colour of a checkerboard, then the middle columns
    def preference(cell):
        row, column = cell
        return abs(2 * row - (rows - 1)), (row + column + 1) % 2, abs(2 * column - (columns - 1)), row, column

    core = [["S"] * columns for _ in range(rows)]
    left = cf_count
    if left % 2:
        core[centre[0]][centre[1]] = "F"
        left -= 1
    for row, column in sorted(((row, column) for row in range(rows) for column in range(columns)), key=preference):
        if left == 0:
            break
        twin = mirror(row, column)
        if twin == (row, column) or core[row][column] == "F":
            continue
        core[row][column] = core[twin[0]][twin[1]] = "F"
        left -= 2
    ring = "D" * (columns + 2)
    return [ring] + ["D" + "".join(line) + "D" for line in core] + [ring]


def check_order(order):
    if len(order) < 3 or any(len(line) != len(order[0]) for line in order) or len(order[0]) < 3:
        raise ArrayError("the order must be a rectangle of at least 3 x 3 letters")
    ring = [order[0], order[-1]] + [line[0] + line[-1] for line in order[1:-1]]
    if set("".join(ring)) != {"D"}:
        raise ArrayError("the outer ring of the order must be all dummies (D)")
    core = [line[1:-1] for line in order[1:-1]]
    letters = set("".join(core))
    if not letters <= {"S", "F"} or "F" not in letters:
        raise ArrayError(f"the core of the order may hold only S and F units and must hold an F: {' '.join(core)}")
    if len(core[0]) % 2:
        raise ArrayError(f"the core has {len(core[0])} columns; the columns pair up either side of a sum bus, "
                         "so their number must be even")


@dataclass
class Array:
    cell: object
    ports: dict
    outline: object
    pitch_x: tuple
    pitch_y: int


def build(layout, width_nm, length_nm, order, nf_side="bottom", sum_side="left"):
    import pya
    import draw

    if nf_side not in ("bottom", "top"):
        raise ArrayError(f"nf_side is {nf_side}; the Cf tracks run along the columns, so it is bottom or top")
    if sum_side not in SIDES or sum_side == nf_side:
        raise ArrayError(f"sum_side is {sum_side}; it is one of {', '.join(side for side in SIDES if side != nf_side)}")
    check_order(order)
    # drawn with nf at the bottom and mirrored afterwards
    flip = nf_side == "top"
    rows = list(reversed(order)) if flip else list(order)
    ns_right = sum_side != "right"

    class Sheet(draw.Canvas):
        def layer(self, name):
            return self.layout.layer(*LAYERS[name])

    sheet = Sheet(layout, layout.create_cell(CELL))
    unit = unit_cell(layout, sheet, width_nm, length_nm)
    mim = sheet.boxes(unit, "MIM")[0]
    plate = sheet.boxes(unit, "Metal5")[0]
    top_plate = sheet.boxes(unit, "TopMetal1")[0]
    if mim != pya.Box(0, 0, width_nm, length_nm) or plate != mim.enlarged(RIM, RIM) or not mim.contains(top_plate.p1) \
            or not mim.contains(top_plate.p2):
        raise RuntimeError(f"the kit's cmim PCell drew MIM {mim}, Metal5 {plate} and TopMetal1 {top_plate}, "
                           "not what the floorplan expects")

    # A sum bus runs in every other column gap. The gap leaves TM1_SPACE between the bus and the
    # TopMetal1 plates on either side, so that the bus crosses no Metal5 but at the taps.
    inset_x = (top_plate.left - plate.left) + (plate.right - top_plate.right)
    wide = max(NARROW, 20 * -(-(3 * TM1_SPACE - inset_x) // 20))
    total_rows, total_columns = len(rows), len(rows[0])
    core_columns = total_columns - 2
    gaps = [NARROW] + [wide if index % 2 == 0 else NARROW for index in range(core_columns - 1)] + [NARROW]
    lefts = [0]
    for gap in gaps:
        lefts.append(lefts[-1] + plate.width() + gap)
    pitch_y = plate.height() + NARROW
    bottoms = [(total_rows - 1 - index) * pitch_y for index in range(total_rows)]

    def origin(row, column):
        return lefts[column] - plate.left, bottoms[row] - plate.bottom

    def moved(box, row, column):
        return box.moved(*origin(row, column))

    def middle(row, column):
        return moved(mim, row, column).center()

    for row in range(total_rows):
        for column in range(total_columns):
            sheet.place(unit, *origin(row, column))

    # sum: one tap from each plate to the bus beside it, the buses joined above the ring
    ring_top = bottoms[0] + plate.height()
    bar_bottom = moved(top_plate, 0, 0).top + TM1_SPACE
    bar_top = bar_bottom + TM1_WIDTH
    right_edge = lefts[-1] + plate.width()
    buses = []
    for index in range(0, core_columns, 2):
        gap_left = lefts[index + 1] + plate.width()
        centre = (gap_left + lefts[index + 2]) // 2
        buses.append((centre - TM1_WIDTH // 2, centre + TM1_WIDTH // 2))
    lowest = bottoms[total_rows - 2]
    for x1, x2 in buses:
        sheet.box("TopMetal1", x1, lowest, x2, bar_bottom)
    for row in range(1, total_rows - 1):
        for column in range(1, total_columns - 1):
            x1, x2 = buses[(column - 1) // 2]
            y = middle(row, column).y
            face = moved(top_plate, row, column)
            if (column - 1) % 2 == 0:
                sheet.box("TopMetal1", face.right - TM1_WIDTH, y - TM1_WIDTH // 2, x1 + TM1_WIDTH // 2,
                          y + TM1_WIDTH // 2)
            else:
                sheet.box("TopMetal1", x2 - TM1_WIDTH // 2, y - TM1_WIDTH // 2, face.left + TM1_WIDTH,
                          y + TM1_WIDTH // 2)
    bar_left = 0 if sum_side == "left" else buses[0][0]
    bar_right = right_edge if sum_side == "right" else buses[-1][1]
    sheet.box("TopMetal1", bar_left, bar_bottom, bar_right, bar_top)
    if sum_side == "left":
        sum_port = pya.Box(0, bar_bottom, PORT_DEPTH, bar_top)
    elif sum_side == "right":
        sum_port = pya.Box(right_edge - PORT_DEPTH, bar_bottom, right_edge, bar_top)
    else:
        x1, x2 = min(buses, key=lambda bus: abs(bus[0] + bus[1] - right_edge))
        sum_port = pya.Box(x1, bar_top - PORT_DEPTH, x2, bar_top)

    # ns and nf: a via array under each unit to a Metal4 track along its column; the ns tracks end
    # in a bar under the ring on the far side, the nf tracks in a bar under the ring on the near side
    ns_bar_y = bottoms[0] + plate.height() // 2
    nf_bar_y = bottoms[-1] + plate.height() // 2
    nf_tracks, ns_tracks = [], []
    for column in range(1, total_columns - 1):
        centre = middle(1, column).x
        tracks = {"F": centre - TRACK_OFFSET, "S": centre + TRACK_OFFSET}
        places = {"F": [], "S": []}
        for row in range(1, total_rows - 1):
            letter = rows[row][column]
            y = middle(row, column).y
            draw_via4(sheet, tracks[letter], y)
            places[letter].append(y)
        half = VIA4_EXTENT[1] // 2 + 200
        if places["F"]:
            x = tracks["F"]
            sheet.box("Metal4", x - TRACK // 2, nf_bar_y, x + TRACK // 2, max(places["F"]) + half)
            nf_tracks.append(x)
        if places["S"]:
            x = tracks["S"]
            sheet.box("Metal4", x - TRACK // 2, min(places["S"]) - half, x + TRACK // 2, ns_bar_y)
            ns_tracks.append(x)

    trunk_column = total_columns - 1 if ns_right else 0
    trunk = middle(0, trunk_column).x
    sheet.box("Metal4", min(ns_tracks + [trunk]) - TRACK // 2, ns_bar_y - BAR // 2,
              max(ns_tracks + [trunk]) + TRACK // 2, ns_bar_y + BAR // 2)
    sheet.box("Metal4", trunk - BAR // 2, 0, trunk + BAR // 2, ns_bar_y + BAR // 2)
    ns_port = pya.Box(trunk - BAR // 2, 0, trunk + BAR // 2, PORT_DEPTH)
    sheet.box("Metal4", min(nf_tracks) - TRACK // 2, nf_bar_y - BAR // 2, max(nf_tracks) + TRACK // 2,
              nf_bar_y + BAR // 2)
    centre = right_edge // 2
    sheet.box("Metal4", centre - BAR // 2, 0, centre + BAR // 2, nf_bar_y)
    nf_port = pya.Box(centre - BAR // 2, 0, centre + BAR // 2, PORT_DEPTH)

    # vss: the dummies' plates joined on Metal5 all round, and each top plate tied down through
    # TopVia1 in the gaps, but where a sum bus crosses the ring
    ring = ring_positions(total_rows, total_columns)
    bus_gaps = {index + 1 for index in range(0, core_columns, 2)}
    for first, second in zip(ring, ring[1:] + ring[:1]):
        (row_a, column_a), (row_b, column_b) = sorted([first, second])
        a, b = moved(plate, row_a, column_a), moved(plate, row_b, column_b)
        across = row_a == row_b
        if across:
            sheet.box("Metal5", a.right, a.bottom, b.left, a.top)
        else:
            sheet.box("Metal5", a.left, b.top, a.right, a.bottom)
        if across and row_a == 0 and column_a in bus_gaps:
            continue
        plates = moved(top_plate, row_a, column_a), moved(top_plate, row_b, column_b)
        draw_tie(sheet, plates, across)

    vss_corner = 0 if ns_right else total_columns - 1
    vss_x = middle(0, vss_corner).x
    middle_y = ring_top // 2
    vss_ports = [pya.Box(0, middle_y - BAR // 2, PORT_DEPTH, middle_y + BAR // 2),
                 pya.Box(right_edge - PORT_DEPTH, middle_y - BAR // 2, right_edge, middle_y + BAR // 2),
                 pya.Box(vss_x - BAR // 2, 0, vss_x + BAR // 2, PORT_DEPTH)]

    ports = {"sum": [("TopMetal1", sum_port)], "ns": [("Metal4", ns_port)], "nf": [("Metal4", nf_port)],
             "vss": [("Metal5", box) for box in vss_ports]}
    for net, places in ports.items():
        layer, box = places[0]
        sheet.box(f"{layer}.pin", box.left, box.bottom, box.right, box.top)
        sheet.label(f"{layer}.pin", net, box.center().x, box.center().y)

    # back to the caller's side for nf, with the outline's corner at the origin
    cell = sheet.cell
    if flip:
        cell.transform(pya.Trans(pya.Trans.M0))
    outline = cell.bbox()
    shift = pya.Trans(-outline.left, -outline.bottom)
    cell.transform(shift)
    flip_trans = pya.Trans(pya.Trans.M0) if flip else pya.Trans()
    for net in ports:
        ports[net] = [(layer, box.transformed(flip_trans).transformed(shift)) for layer, box in ports[net]]
    pitches = sorted({plate.width() + gap for gap in gaps})
    return Array(cell, ports, cell.bbox(), tuple(pitches), pitch_y)


def draw_via4(sheet, x, y):
    step = VIA4["size"] + VIA4["space"]
    x0, y0 = x - VIA4_EXTENT[0] // 2, y - VIA4_EXTENT[1] // 2
    for column in range(VIA4["columns"]):
        for row in range(VIA4["rows"]):
            left, bottom = x0 + column * step, y0 + row * step
            sheet.box("Via4", left, bottom, left + VIA4["size"], bottom + VIA4["size"])


def draw_tie(sheet, plates, across):
    # a TopMetal1 strap from plate to plate with TopVia1 in the Metal5 between the two MIMs
    first, second = plates
    size, space = TOPVIA["size"], TOPVIA["space"]
    if across:
        y = (first.center().y + second.center().y) // 2
        sheet.box("TopMetal1", first.right - TM1_WIDTH, y - TIE_WIDTH // 2, second.left + TM1_WIDTH,
                  y + TIE_WIDTH // 2)
        x = (first.right + second.left) // 2
        for offset in (-(size + space) // 2, (size + space) // 2):
            sheet.box("TopVia1", x - size // 2, y + offset - size // 2, x + size // 2, y + offset + size // 2)
    else:
        x = (first.center().x + second.center().x) // 2
        upper, lower = (first, second) if first.bottom > second.bottom else (second, first)
        sheet.box("TopMetal1", x - TIE_WIDTH // 2, lower.top - TM1_WIDTH, x + TIE_WIDTH // 2,
                  upper.bottom + TM1_WIDTH)
        y = (lower.top + upper.bottom) // 2
        for offset in (-(size + space) // 2, (size + space) // 2):
            sheet.box("TopVia1", x + offset - size // 2, y - size // 2, x + offset + size // 2, y + size // 2)


def ring_positions(rows, columns):
    # clockwise from the top left corner
    top = [(0, column) for column in range(columns)]
    right = [(row, columns - 1) for row in range(1, rows)]
    bottom = [(rows - 1, column) for column in range(columns - 2, -1, -1)]
    left = [(row, 0) for row in range(rows - 2, 0, -1)]
    return top + right + bottom + left


def unit_cell(layout, sheet, width_nm, length_nm):
    # The PCell variant becomes a plain cell with a name of its own, so that a layout that also reads
    # another generator's GDS cannot merge it with a variant of the same name.
    name = f"{CELL}_cmim_{width_nm}x{length_nm}"
    if layout.has_cell(name):
        return layout.cell(name)
    known = {cell.cell_index() for cell in layout.each_cell()}
    proxy = sheet.pcell("cmim", w=f"{width_nm / 1000:g}u", l=f"{length_nm / 1000:g}u")
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    cell.name = name
    if proxy.cell_index() not in known:
        sheet.cache.clear()
        layout.delete_cell(proxy.cell_index())
    return cell


if __name__ == "__main__":
    import pya

    source = globals().get("netlist", "build/xschem/mdac.spice")
    target = globals().get("gds", "build/gds/mdac_caps.gds")
    try:
        units = load(source)
        order = plan(units.cs, units.cf)
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        array = build(layout, units.width_nm, units.length_nm, order)
    except (reader.NetlistError, ArrayError, RuntimeError) as error:
        print(f"cap_array.py: {error}", file=sys.stderr)
        sys.exit(1)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    layout.write(target, options)
    box = array.outline
    pitch_x = " and ".join(f"{pitch / 1000:.2f}" for pitch in array.pitch_x)
    print(f"{CELL}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {len(order[0])} x {len(order)} units of "
          f"{units.width_nm / 1000:g} x {units.length_nm / 1000:g} um at a pitch of {pitch_x} um across and "
          f"{array.pitch_y / 1000:.2f} um down, written to {target}")
