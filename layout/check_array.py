import math
import sys

import klayout.db as db

import cap_array
import gds
from namset import netlist as reader

CELL = cap_array.CELL
LAYERS = {"MIM": (36, 0), "Vmim": (129, 0), "TopMetal1": (126, 0), "TopVia1": (125, 0), "Metal5": (67, 0),
          "Via4": (66, 0), "Metal4": (50, 0)}
CONNECTIONS = [("MIM", "Vmim"), ("Vmim", "TopMetal1"), ("TopMetal1", "TopVia1"), ("TopVia1", "Metal5"),
               ("Metal5", "Via4"), ("Via4", "Metal4")]
# labels on the drawing, pin and text purposes
LABELS = {"TopMetal1": (126, (0, 2, 25)), "Metal5": (67, (0, 2, 25)), "Metal4": (50, (0, 2, 25))}
KINDS = {("sum", "ns"): "S", ("sum", "nf"): "F", ("vss", "vss"): "D"}

# Largest distance between the centroids of Cs and Cf. One Cf unit moved by one pitch shifts the
# Cf centroid by more than 1.3 um, while a common-centroid array on the 1 nm grid is off by at most
# 1 nm, so 0.1 um passes only an array whose centroids coincide as drawn.
CENTROID_UM = 0.1


class ArrayCheckError(Exception):
    pass


class Unit:
    def __init__(self, box, top, bottom):
        self.box = box
        self.top = top
        self.bottom = bottom
        # twice the centre, to stay on the grid
        self.x2 = box.left + box.right
        self.y2 = box.bottom + box.top

    @property
    def nets(self):
        return tuple(net.name if net is not None and net.name else None for net in (self.top, self.bottom))

    @property
    def kind(self):
        return KINDS.get(self.nets)

    def where(self, dbu):
        return f"({self.x2 * dbu / 2:.3f}, {self.y2 * dbu / 2:.3f}) um"

    def plates(self):
        top, bottom = (name or "no named net" for name in self.nets)
        return f"top plate on {top}, bottom plate on {bottom}"


def read(path):
    return gds.read(path, CELL, ArrayCheckError)


def extract(layout):
    cell = layout.cell(CELL)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    for layer in layers.values():
        l2n.connect(layer)
    for first, second in CONNECTIONS:
        l2n.connect(layers[first], layers[second])
    for name, (number, purposes) in LABELS.items():
        for purpose in purposes:
            texts = l2n.make_text_layer(layout.layer(number, purpose), f"{name}_{purpose}")
            l2n.connect(layers[name], texts)
    l2n.extract_netlist()

    units = []
    for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ArrayCheckError(f"{CELL}: the MIM shape at ({box.center().x * layout.dbu:.3f}, "
                                  f"{box.center().y * layout.dbu:.3f}) um is not a rectangle")
        centre = box.center()
        units.append(Unit(box, l2n.probe_net(layers["MIM"], centre), l2n.probe_net(layers["Metal5"], centre)))
    if not units:
        raise ArrayCheckError(f"{CELL}: no MIM units")
    # the netlist objects go with the units, so l2n has to stay alive
    return l2n, units


def clusters(values, tolerance):
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) // len(group) for group in groups]


def check_sizes(units, expected, dbu):
    width, length = expected

    def deviation(unit):
        size = unit.box.width(), unit.box.height()
        return min(max(abs(size[0] - a), abs(size[1] - b)) for a, b in ((width, length), (length, width)))

    wrong = [unit for unit in units if deviation(unit)]
    if wrong:
        worst = max(wrong, key=deviation)
        raise ArrayCheckError(
            f"{CELL}: {len(wrong)} of {len(units)} MIM units differ in size from the netlist's unit of "
            f"{width * dbu:.3f} x {length * dbu:.3f} um; the worst, at {worst.where(dbu)}, is "
            f"{worst.box.width() * dbu:.3f} x {worst.box.height() * dbu:.3f} um")


def check_nets(units, expected, dbu):
    by_kind = {kind: [unit for unit in units if unit.kind == kind] for kind in "SFD"}
    cs, cf = len(by_kind["S"]), len(by_kind["F"])
    if (cs, cf) != (expected.cs, expected.cf):
        others = [unit for unit in units if unit.kind is None]
        count = len(others)
        detail = f"; {count} {'unit' if count == 1 else 'units'} on other nets, the first at " \
                 f"{others[0].where(dbu)} with its {others[0].plates()}" if others else ""
        raise ArrayCheckError(f"{CELL}: {cs} Cs units (sum to ns) and {cf} Cf units (sum to nf), the netlist has "
                              f"{expected.cs} and {expected.cf}{detail}")
    # a label names a net but does not make it whole
    plates = {"sum": [unit.top for unit in by_kind["S"] + by_kind["F"]], "ns": [unit.bottom for unit in by_kind["S"]],
              "nf": [unit.bottom for unit in by_kind["F"]],
              "vss": [net for unit in by_kind["D"] for net in (unit.top, unit.bottom)]}
    for name, nets in plates.items():
        pieces = {net.cluster_id for net in nets}
        if len(pieces) > 1:
            raise ArrayCheckError(f"{CELL}: the plates on {name} lie on {len(pieces)} separate nets of that name")
    return by_kind


def check_ring(units, by_kind, tolerance, dbu):
    core = by_kind["S"] + by_kind["F"]
    columns = clusters([unit.x2 for unit in core], tolerance)
    rows = clusters([unit.y2 for unit in core], tolerance)

    def find(x2, y2, among):
        return [unit for unit in among if abs(unit.x2 - x2) <= tolerance and abs(unit.y2 - y2) <= tolerance]

    for x2 in columns:
        for y2 in rows:
            if len(find(x2, y2, core)) != 1:
                raise ArrayCheckError(f"{CELL}: the Cs and Cf units do not fill a grid of {len(columns)} x "
                                      f"{len(rows)}: {len(find(x2, y2, core))} units at ({x2 * dbu / 2:.3f}, "
                                      f"{y2 * dbu / 2:.3f}) um")

    # the ring lies one step out from the core, on the nearest column or row of other units
    rest = [unit for unit in units if unit not in core]
    all_columns = clusters([unit.x2 for unit in rest], tolerance)
    all_rows = clusters([unit.y2 for unit in rest], tolerance)
    sides = {"left": [x for x in all_columns if x < columns[0] - tolerance],
             "right": [x for x in all_columns if x > columns[-1] + tolerance],
             "bottom": [y for y in all_rows if y < rows[0] - tolerance],
             "top": [y for y in all_rows if y > rows[-1] + tolerance]}
    for side, found in sides.items():
        if not found:
            raise ArrayCheckError(f"{CELL}: no dummy {'column' if side in ('left', 'right') else 'row'} on the "
                                  f"{side} of the core")
    ring_columns = [max(sides["left"])] + columns + [min(sides["right"])]
    ring_rows = [max(sides["bottom"])] + rows + [min(sides["top"])]
    positions = [(x2, y2) for x2 in ring_columns for y2 in ring_rows
                 if x2 in (ring_columns[0], ring_columns[-1]) or y2 in (ring_rows[0], ring_rows[-1])]
    placed = []
    for x2, y2 in positions:
        found = find(x2, y2, rest)
        where = f"({x2 * dbu / 2:.3f}, {y2 * dbu / 2:.3f}) um"
        if not found:
            raise ArrayCheckError(f"{CELL}: the dummy position at {where} of the ring is empty")
        if len(found) > 1:
            raise ArrayCheckError(f"{CELL}: {len(found)} units share the dummy position at {where}")
        if found[0].kind != "D":
            raise ArrayCheckError(f"{CELL}: the dummy at {where} is not tied to vss on both plates: "
                                  f"{found[0].plates()}")
        placed.append(found[0])

    stray = [unit for unit in rest if unit.kind != "D" and unit not in placed]
    if stray:
        raise ArrayCheckError(f"{CELL}: the MIM unit at {stray[0].where(dbu)} is outside the core and not a dummy "
                              f"on vss: {stray[0].plates()}")
    return len(placed)


def centroid_difference(by_kind, dbu):
    def centroid(units):
        return (sum(unit.x2 for unit in units) / (2 * len(units)), sum(unit.y2 for unit in units) / (2 * len(units)))

    (xs, ys), (xf, yf) = centroid(by_kind["S"]), centroid(by_kind["F"])
    return math.hypot(xs - xf, ys - yf) * dbu


def check(layout, netlist):
    expected = cap_array.load(netlist)
    dbu = layout.dbu
    l2n, units = extract(layout)
    check_sizes(units, (round(expected.width_nm / 1000 / dbu), round(expected.length_nm / 1000 / dbu)), dbu)
    by_kind = check_nets(units, expected, dbu)
    tolerance = min(expected.width_nm, expected.length_nm) / 1000 / dbu
    dummies = check_ring(units, by_kind, tolerance, dbu)
    difference = centroid_difference(by_kind, dbu)
    if difference > CENTROID_UM:
        raise ArrayCheckError(f"{CELL}: the centroids of Cs and Cf are {difference:.3f} um apart (at most "
                              f"{CENTROID_UM:g} um)")
    return (f"{CELL}: {len(by_kind['S'])} Cs units (sum to ns), {len(by_kind['F'])} Cf units (sum to nf), unit "
            f"{expected.width_nm / 1000:.3f} x {expected.length_nm / 1000:.3f} um, centroid difference "
            f"{difference:.3f} um (at most {CENTROID_UM:g} um), {dummies} dummies tied to vss")


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_array.py GDS NETLIST", file=sys.stderr)
        return 2
    try:
        summary = check(read(arguments[0]), arguments[1])
    except (ArrayCheckError, reader.NetlistError) as error:
        print(f"check_array: FAIL: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"check_array: ERROR: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"check_array: PASS: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
