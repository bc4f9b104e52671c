import sys

import klayout.db as db

import gds

CELL = "ota_pair"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}

# Longest run along a side without a cut: the ring's own 1 um width. The drawn ring leaves 0.18 um
# between cuts, so a longer run means that cuts were left out, not spaced out.
MAX_RUN_UM = 1.0


class RingError(Exception):
    pass


def read(path):
    layout = gds.read(path, CELL, RingError)
    cell = layout.cell(CELL)
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    # the regions read the layout lazily, so it is returned with them to stay alive
    return layout, regions


def uncovered_runs(spans, start, end):
    runs, reached = [], start
    for low, high in sorted(spans):
        if low > reached:
            runs.append(low - reached)
        reached = max(reached, high)
    if end > reached:
        runs.append(end - reached)
    return runs


def check(layout, regions):
    dbu = layout.dbu
    active = regions["Activ"].merged()
    gates = regions["GatPoly"] & active
    if gates.is_empty():
        raise RingError(f"{CELL}: no gates (GatPoly over Activ) to guard")

    # tap active is all active that no gate crosses
    pieces = active.not_interacting(gates)
    if pieces.is_empty():
        raise RingError(f"{CELL}: guard ring missing: no tap active around the pair")
    closed = [polygon for polygon in pieces.each() if polygon.holes()]
    if not closed:
        raise RingError(f"{CELL}: guard ring broken: the tap active is not closed around the pair")
    enclosing = [polygon for polygon in closed if (gates - db.Region(polygon).holes()).is_empty()]
    if not enclosing:
        raise RingError(f"{CELL}: guard ring does not enclose every gate of the pair")

    # the innermost ring is the guard ring; an outer one may be a p-tap
    ring = db.Region(min(enclosing, key=lambda polygon: polygon.area()))
    holes = ring.holes()

    if not (ring & regions["pSD"]).is_empty():
        raise RingError(f"{CELL}: guard ring is not an n-tap: its active is under pSD")
    if not (ring - regions["NWell"]).is_empty():
        raise RingError(f"{CELL}: guard ring is not an n-tap: its active is not inside NWell")

    cuts = [cut.bbox() for cut in regions["Cont"].inside(ring).inside(regions["Metal1"]).each()]
    outer, inner = ring.bbox(), holes.bbox()
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x"),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), "x"),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
    }
    counts = {}
    for side, (band, axis) in sides.items():
        placed = [cut for cut in cuts if band.contains(cut.center())]
        if not placed:
            raise RingError(f"{CELL}: guard ring {side} side has no contacts")
        if axis == "x":
            runs = uncovered_runs([(cut.left, cut.right) for cut in placed], inner.left, inner.right)
        else:
            runs = uncovered_runs([(cut.bottom, cut.top) for cut in placed], inner.bottom, inner.top)
        longest = max(runs, default=0)
        if longest > round(MAX_RUN_UM / dbu):
            raise RingError(f"{CELL}: guard ring {side} side has a run of {longest * dbu:.3f} um without "
                            f"contacts (at most {MAX_RUN_UM:g} um)")
        counts[side] = len(placed)

    contacts = ", ".join(f"{side} {count}" for side, count in counts.items())
    return (f"{CELL}: guard ring {outer.width() * dbu:.2f} x {outer.height() * dbu:.2f} um, closed n-tap, "
            f"contacts per side: {contacts}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_guard_ring.py GDS", file=sys.stderr)
        return 2
    try:
        summary = check(*read(arguments[0]))
    except RingError as error:
        print(f"check_guard_ring: FAIL: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"check_guard_ring: ERROR: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"check_guard_ring: PASS: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
