import os

import pya
from dataclasses import dataclass, field

from rules import (BAR, BAR_METAL, BURIED_GAP, COLUMN, COLUMN_SPACE, CONT, KIND_GAP, LEVEL, LEVEL_PITCH, POLY_END,
                   PSD_END, PSD_SIDE, RING_GAP, ROW_GAP, STRAP, STUB, TAP, TAP_GAP, TAP_WELL, TGO_MARGIN, TRACK_MAX,
                   TRACK_SPACE, TRACK_THIN, UNIT_GAP, VIA, WELL, fit, mos_width, snap, snap_down)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "pSD": (14, 0),
}
LIBRARY = "SG13_dev"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(pya.Text(text, pya.Trans(x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {name} is not available; is KLAYOUT_PATH set?")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    def boxes(self, cell, name):
        return sorted((shape.box for shape in cell.shapes(self.layer(name)).each() if shape.is_box()),
                      key=lambda box: (box.left, box.bottom))

    def via(self, bottom, top, x, y, columns, rows):
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=int(columns), vn_rows=int(rows))
        self.place(cell, x, y)

    def contacts(self, x1, y1, x2, y2):
        columns = fit(x2 - x1, **CONT)
        rows = fit(y2 - y1, **CONT)
        self.via("GatPoly", "Metal1", (x1 + x2) // 2, (y1 + y2) // 2, columns, rows)

    def vias(self, bottom, top, x1, y1, x2, y2):
        columns = fit(x2 - x1, **VIA)
        rows = fit(y2 - y1, **VIA)
        # arrays of 3 x 3 and more need a wider pitch than the PCell draws
        if columns >= 3 and rows >= 3:
            if columns >= rows:
                rows = 2
            else:
                columns = 2
        self.via(bottom, top, snap((x1 + x2) // 2), snap((y1 + y2) // 2), columns, rows)


# one PCell, a whole device or a part of one split for matching
@dataclass
class Unit:
    name: str
    device: object
    ng: int
    gates: str = None
    dummy: bool = False
    x: int = 0
    y: int = 0
    cell: object = None
    active: object = None
    strips: list = field(default_factory=list)
    polys: list = field(default_factory=list)

    @property
    def width(self):
        return self.active.width()

    @property
    def height(self):
        return self.active.height()

    def build(self, canvas):
        device = self.device
        params = dict(w=f"{device.finger_nm * self.ng / 1000:g}u", l=f"{device.l_nm / 1000:g}u", ng=str(self.ng))
        self.cell = canvas.pcell("nmosHV" if device.kind == "n" else "pmosHV", **params)
        actives = canvas.boxes(self.cell, "Activ")
        self.active = actives[0]
        for box in actives:
            self.active += box
        self.strips = [box for box in canvas.boxes(self.cell, "Metal1") if box.height() >= self.active.height()]
        self.polys = canvas.boxes(self.cell, "GatPoly")
        if len(self.strips) != self.ng + 1 or len(self.polys) != self.ng or \
                self.width != mos_width(device.l_nm, self.ng):
            raise RuntimeError(f"{self.name}: the PCell drew {len(self.strips)} strips and {len(self.polys)} gates "
                               f"on {self.width} nm, not what the floorplan expects")

    def strips_in_place(self, x):
        offset = x - self.active.left
        nets = [self.device.source, self.device.drain]
        return [(box.left + offset, box.right + offset, nets[index % 2]) for index, box in enumerate(self.strips)]

    def gate_span(self, x):
        offset = x - self.active.left
        return self.polys[0].left + offset, self.polys[-1].right + offset


# a horizontal Metal2 wire of one net and the Via1 cuts that feed it
@dataclass
class Track:
    net: str
    zone: str
    level: int = 0
    width: int = LEVEL
    y: int = 0
    x1: int = None
    x2: int = None
    cuts: list = field(default_factory=list)
    canvas: object = None

    def reach(self, x1, x2):
        self.x1 = x1 if self.x1 is None else min(self.x1, x1)
        self.x2 = x2 if self.x2 is None else max(self.x2, x2)

    @property
    def bottom(self):
        return self.y - self.width // 2

    @property
    def top(self):
        return self.y + self.width // 2


# units side by side on one band, source and drain tracks over the band, gate tracks beside it;
# the nets in thin carry little current and are drawn at the narrowest track
class Row:
    def __init__(self, name, kind, units, gates="top", tap=None, centre=None, band=(), thin=()):
        self.name = name
        self.kind = kind
        self.units = units
        self.tap = tap
        self.centre = centre or (units[0].name, units[-1].name)
        self.band = list(band)
        self.thin = set(thin)
        for unit in units:
            unit.gates = unit.gates or gates
        self.tracks = {}

    @property
    def supply(self):
        return "vss" if self.kind == "n" else "vdd"

    def build(self, canvas):
        self.canvas = canvas
        for unit in self.units:
            unit.build(canvas)
        self.plan_tracks()

    def place_x(self, middle):
        names = [unit.name for unit in self.units]
        first, last = names.index(self.centre[0]), names.index(self.centre[1])
        x = 0
        for unit in self.units:
            unit.x = x
            x += unit.width + UNIT_GAP
        shift = snap(middle - (self.units[first].x + self.units[last].x + self.units[last].width) // 2)
        for unit in self.units:
            unit.x += shift
        self.left = self.units[0].x
        self.right = self.units[-1].x + self.units[-1].width

    @staticmethod
    def free_side(unit):
        return "bottom" if unit.gates == "top" else "top"

    def plan_tracks(self):
        zones = {"band": {}, "top": {}, "bottom": {}}
        for unit in self.units:
            if not unit.dummy:
                zones[unit.gates][unit.device.gate] = zones[unit.gates].get(unit.device.gate, 0) + unit.ng
        # a strip whose net has a gate track on its unit's free side runs on to that track
        for unit in self.units:
            if unit.dummy:
                continue
            for _, _, net in unit.strips_in_place(0):
                if net not in zones[self.free_side(unit)]:
                    zones["band"].setdefault(net, 0)
        for zone, nets in zones.items():
            # the busiest gate net runs on the bars themselves
            order = sorted(nets, key=lambda net: (-nets[net], net))
            if zone == "band":
                order = [net for net in self.band if net in nets] + sorted(set(nets) - set(self.band))
            for level, net in enumerate(order):
                self.tracks[(zone, net)] = Track(net, zone, level=level, canvas=self.canvas)
        self.levels = {zone: len(nets) for zone, nets in zones.items()}

    def zone_height(self, zone):
        if not self.levels[zone]:
            return 0
        return POLY_END + max(BAR, (BAR + LEVEL) // 2 + (self.levels[zone] - 1) * LEVEL_PITCH)

    @property
    def band_height(self):
        tracks = self.levels["band"]
        return max(max(unit.height for unit in self.units), tracks * LEVEL + (tracks - 1) * TRACK_SPACE)

    def side(self, where):
        if self.tap == where:
            return "tap"
        return "gates" if self.levels[where] else "band"

    def extent(self, where):
        return self.zone_height(where) + (TAP_GAP + TAP if self.tap == where else 0)

    def place_y(self, top):
        self.top = top
        self.band_top = top - self.extent("top")
        self.band_bottom = self.band_top - self.band_height
        self.bottom = self.band_bottom - self.extent("bottom")
        for unit in self.units:
            unit.y = self.band_top - unit.height if unit.gates == "top" else self.band_bottom

        slot = self.band_height // self.levels["band"]
        width = min(TRACK_MAX, snap_down(slot - TRACK_SPACE))
        for (zone, net), track in self.tracks.items():
            if zone == "band":
                track.width = width
                track.y = snap(self.band_bottom + slot * track.level + slot // 2)
            elif zone == "top":
                track.y = self.band_top + POLY_END + BAR // 2 + track.level * LEVEL_PITCH
            else:
                track.y = self.band_bottom - POLY_END - BAR // 2 - track.level * LEVEL_PITCH
            if net in self.thin:
                track.width = TRACK_THIN
        if self.tap:
            # beyond any gate tracks on the tap's side
            if self.tap == "top":
                y = self.band_top + self.zone_height("top") + TAP_GAP
            else:
                y = self.band_bottom - self.zone_height("bottom") - TAP_GAP - TAP
            self.tap_box = pya.Box(self.left, y, self.right, y + TAP)
            self.add_rail(self.tap_box)

    def add_rail(self, box):
        track = Track(self.supply, f"tap{len(self.tracks)}", width=TAP - 200, y=box.center().y, canvas=self.canvas)
        track.reach(box.left + 100, box.right - 100)
        track.cuts.append(pya.Box(box.left + 150, box.bottom + 100, box.right - 150, box.top - 100))
        self.tracks[(track.zone, track.net)] = track

    def draw_units(self):
        for unit in self.units:
            self.canvas.place(unit.cell, unit.x - unit.active.left, unit.y - unit.active.bottom)
            self.draw_strips(unit)
            self.draw_gate(unit)

    def draw(self):
        canvas = self.canvas
        self.draw_units()
        if self.tap:
            box = self.tap_box
            cell = canvas.pcell("ntap1" if self.kind == "p" else "ptap1",
                                w=f"{box.width() / 1000:g}u", l=f"{box.height() / 1000:g}u")
            canvas.place(cell, box.left, box.bottom)
        self.draw_implants()

    def draw_strips(self, unit):
        canvas = self.canvas
        for x1, x2, net in unit.strips_in_place(unit.x):
            if unit.dummy:
                canvas.box("Metal1", x1, self.band_bottom, x2, self.band_top)
                continue
            # from the device to its track and no further
            track = self.tracks.get((self.free_side(unit), net)) or self.tracks[("band", net)]
            canvas.box("Metal1", x1, min(unit.y, track.bottom), x2, max(unit.y + unit.height, track.top))
            track.reach(x1, x2)
            middle = (x1 + x2) // 2
            track.cuts.append(pya.Box(middle - 105, track.bottom, middle + 105, track.top))

    def draw_gate(self, unit):
        canvas = self.canvas
        x1, x2 = unit.gate_span(unit.x)
        sign = 1 if unit.gates == "top" else -1
        edge = self.band_top if unit.gates == "top" else self.band_bottom
        y1, y2 = sorted((edge + sign * POLY_END, edge + sign * (POLY_END + BAR)))
        canvas.box("GatPoly", x1, y1, x2, y2)
        canvas.contacts(x1, y1, x2, y2)
        inset = (BAR - BAR_METAL) // 2
        canvas.box("Metal1", x1, y1 + inset, x2, y2 - inset)

        if unit.dummy:
            # gate tied to the outer strip, which is on the supply too
            strips = unit.strips_in_place(unit.x)
            if unit is self.units[0]:
                canvas.box("Metal1", strips[0][0], edge, x1 + STUB, (y1 + y2) // 2)
            else:
                canvas.box("Metal1", x2 - STUB, edge, strips[-1][1], (y1 + y2) // 2)
            return
        track = self.tracks[(unit.gates, unit.device.gate)]
        if track.level == 0:
            track.reach(x1, x2)
            track.cuts.append(pya.Box(x1, y1 + inset, x2, y2 - inset))
        else:
            middle = snap((x1 + x2) // 2)
            canvas.box("Metal1", middle - STUB // 2, (y1 + y2) // 2, middle + STUB // 2,
                       track.y + sign * track.width // 2)
            track.reach(middle - STUB // 2, middle + STUB // 2)
            track.cuts.append(pya.Box(middle - 250, track.bottom, middle + 250, track.top))

    def draw_implants(self):
        if self.kind == "p":
            # one implant over the row, so that the PCells' own ones leave no narrow gaps
            left = min(unit.x for unit in self.units)
            right = max(unit.x + unit.width for unit in self.units)
            self.canvas.box("pSD", left - PSD_SIDE, self.band_bottom - PSD_END, right + PSD_SIDE,
                            self.band_top + PSD_END)

    def well_extent(self):
        left = min(unit.x for unit in self.units)
        right = max(unit.x + unit.width for unit in self.units)
        box = pya.Box(left, self.band_bottom, right, self.band_top).enlarged(WELL, WELL)
        if self.tap:
            box += self.tap_box.enlarged(TAP_WELL, TAP_WELL)
        return box


# a row inside a closed n-tap ring, which is also its well contact
class RingedRow(Row):
    def extent(self, where):
        return self.zone_height(where) + RING_GAP + TAP

    def side(self, where):
        return "ring"

    def place_y(self, top):
        super().place_y(top)
        inner = pya.Box(self.left - RING_GAP, self.bottom + TAP, self.right + RING_GAP, self.top - TAP)
        # keep the side pieces' end contacts clear of the top and bottom pieces' contacts
        spare = (inner.height() + 40) % 340
        if spare < 80:
            inner.bottom -= 80 - spare
            self.bottom -= 80 - spare
        self.ring_inner = inner
        self.ring_outer = inner.enlarged(TAP, TAP)
        outer = self.ring_outer
        # One short strap on the top side joins the ring to the supply column, which then stops
        # above the pair. Rails along the ring would lie beside the gate tracks and add to the
        # capacitance from the inputs to the supply.
        middle = snap(outer.center().x)
        self.add_rail(pya.Box(middle - STRAP // 2, inner.top, middle + STRAP // 2, outer.top))

    def draw(self):
        canvas = self.canvas
        self.draw_units()
        inner = self.ring_inner

        # end dummies strapped to the ring across their sources and drains
        middle = (self.band_bottom + self.band_top) // 2
        for unit in (self.units[0], self.units[-1]):
            if unit.dummy:
                strips = unit.strips_in_place(unit.x)
                if unit is self.units[0]:
                    canvas.box("Metal1", inner.left - 100, middle - STUB // 2, strips[-1][1], middle + STUB // 2)
                else:
                    canvas.box("Metal1", strips[0][0], middle - STUB // 2, inner.right + 100, middle + STUB // 2)
        self.draw_implants()
        well = self.well_extent()
        canvas.box("NWell", well.left, well.bottom, well.right, well.top)

    def draw_ring(self):
        canvas = self.canvas
        inner, outer = self.ring_inner, self.ring_outer
        across = canvas.pcell("ntap1", w=f"{outer.width() / 1000:g}u", l=f"{TAP / 1000:g}u")
        side = canvas.pcell("ntap1", w=f"{TAP / 1000:g}u", l=f"{inner.height() / 1000:g}u")
        canvas.place(across, outer.left, inner.top)
        canvas.place(across, outer.left, outer.bottom)
        canvas.place(side, outer.left, inner.bottom)
        canvas.place(side, inner.right, inner.bottom)
        # the pieces' own Metal1 stops short at the corners
        for x1, y1, x2, y2 in ((outer.left, inner.top, outer.right, outer.top),
                               (outer.left, outer.bottom, outer.right, inner.bottom),
                               (outer.left, outer.bottom, inner.left, outer.top),
                               (inner.right, outer.bottom, outer.right, outer.top)):
            canvas.box("Metal1", x1 + 30, y1 + 30, x2 - 30, y2 - 30)

    def well_extent(self):
        return self.ring_outer.enlarged(TAP_WELL, TAP_WELL)


def draw_wells(rows, canvas):
    # one thick oxide over all rows, because separate ones would have to lie 0.86 um apart (TGO.e)
    oxide = pya.Box()
    for row in rows:
        oxide += pya.Box(row.left, row.bottom, row.right, row.top)
        if isinstance(row, RingedRow):
            oxide += row.ring_outer
    oxide = oxide.enlarged(TGO_MARGIN, TGO_MARGIN)
    canvas.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # The kit grows nBuLay under wide NWell. One rectangle over each run of p-type rows keeps that
    # and the n-taps' own nBuLay free of notches (NBL.b).
    run = []
    for row in rows + [None]:
        if row is not None and row.kind == "p":
            run.append(row.well_extent())
            continue
        if run:
            box = run[0]
            for extent in run[1:]:
                box += extent
            canvas.box("NWell", box.left, box.bottom, box.right, box.top)
            run = []


def row_gap(upper, lower):
    faces = {upper.side("bottom"), lower.side("top")}
    if upper.kind != lower.kind:
        return KIND_GAP
    if faces <= {"tap", "ring"}:
        return BURIED_GAP
    if "band" in faces:
        return TAP_GAP
    return ROW_GAP


def stack(rows):
    y = 0
    for index, row in enumerate(rows):
        if index:
            y = rows[index - 1].bottom - row_gap(rows[index - 1], row)
        row.place_y(snap(y))


@dataclass
class Column:
    net: str
    x: int
    width: int
    y1: int = 0
    y2: int = 0


def place_columns(tracks, left, right, widths, keep_out, spaces=None):
    # one Metal3 column for each net with more than one track; the nets in spaces come first and
    # keep that distance from every other column
    spaces = spaces or {}
    by_net = {}
    for track in tracks:
        track.core = (track.x1, track.x2)
        by_net.setdefault(track.net, []).append(track)
    columns = []
    for net in sorted(by_net, key=lambda net: (net not in spaces, -widths.get(net, COLUMN), net)):
        if len(by_net[net]) < 2:
            continue
        width = widths.get(net, COLUMN)
        spots = sorted((cut.center().x for track in by_net[net] for cut in track.cuts))
        ideal = spots[len(spots) // 2]
        blocked = []
        for column in columns:
            space = max(COLUMN_SPACE, spaces.get(net, 0), spaces.get(column.net, 0))
            blocked.append((column.x - (column.width + width) // 2 - space,
                            column.x + (column.width + width) // 2 + space))
        blocked += [(x1 - width // 2 - COLUMN_SPACE, x2 + width // 2 + COLUMN_SPACE) for x1, x2 in keep_out.get(net, [])]
        candidates = [ideal, left + width // 2, right - width // 2] + [edge for span in blocked for edge in span]
        free = [x for x in candidates if not any(low < x < high for low, high in blocked)]

        def cost(x):
            # a column beyond the rows widens the cell, so it is the last resort
            outside = max(0, left + width // 2 - x, x - right + width // 2)
            return (outside > 0, abs(x - ideal), x)
        x = snap(min(free, key=cost), 10)
        column = Column(net, x, width)
        column.y1 = min(track.bottom for track in by_net[net])
        column.y2 = max(track.top for track in by_net[net])
        columns.append(column)
        for track in by_net[net]:
            track.reach(x - width // 2, x + width // 2)
    return columns


def draw_tracks(tracks, columns, top):
    for track in tracks:
        canvas = track.canvas
        canvas.box("Metal2", track.core[0], track.bottom, track.core[1], track.top)
        if track.x1 < track.core[0]:
            top.box("Metal2", track.x1, track.bottom, track.core[0], track.top)
        if track.x2 > track.core[1]:
            top.box("Metal2", track.core[1], track.bottom, track.x2, track.top)
        for cut in track.cuts:
            canvas.vias("Metal1", "Metal2", cut.left, cut.bottom, cut.right, cut.top)
    for column in columns:
        top.box("Metal3", column.x - column.width // 2, column.y1, column.x + column.width // 2, column.y2)
        for track in tracks:
            if track.net == column.net:
                top.vias("Metal2", "Metal3", column.x - column.width // 2, track.bottom,
                         column.x + column.width // 2, track.top)


def label(canvas, tracks, net):
    candidates = [track for track in tracks if track.net == net]
    if not candidates:
        raise RuntimeError(f"port {net} has no wire to label")
    track = max(candidates, key=lambda track: (track.x2 - track.x1, track.y))
    middle = snap((track.x1 + track.x2) // 2)
    half = min(500, (track.x2 - track.x1) // 2)
    canvas.box("Metal2.pin", middle - half, track.bottom, middle + half, track.top)
    canvas.label("Metal2.pin", net, middle, track.y)


def write(layout, gds, prefix):
    """Writes the layout with every PCell variant turned into a plain cell named after prefix, so that
    a parent layout that reads the file cannot merge them with its own variants of the same name."""
    for cell in list(layout.each_cell()):
        if cell.is_proxy():
            cell.name = f"{prefix}_{cell.basic_name()}_{cell.cell_index()}"
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    layout.write(gds, options)
