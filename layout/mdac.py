import sys
from dataclasses import dataclass
from pathlib import Path

from namset import netlist as reader
from rules import COLUMN, TAP_WELL, TGO_MARGIN, snap
import cap_array

SWITCHES = ("xmsum", "xmins", "xminf", "xmdac", "xmfb", "xmrst", "xminvp", "xminvn")
# the switch row over the array, from the left; the inverter's PMOS sits above the last unit
ROW = ("xmdac", "xmins", "xminf", "xmfb", "xmrst", "xminvn")
OTA_PORTS = ("vdd", "vss", "ibias", "vinp", "vinn", "vout")

# spacing of the top-level wiring, in nm
WIRE_SPACE = 600
SUPPLY_COLUMN = 1000
ARRAY_SPACE = 700
OTA_SPACE = 900
SAMPLER_SPACE = 1000
PORT_SPACE = 900
SUM_WIDTH = 2000
TM1_SPACE = 1640
SHIELD_GAP = 700
SHIELD_WIDTH = 500
# the shield under sum is as tall as the ring around the stack
RIBBON_MARGIN = 510
PLATE_LEVELS = {"nf": 1000, "ns": 2400}


@dataclass
class Stage:
    ports: list
    switches: dict
    ota: dict

    def net(self, port):
        return self.ota[port]


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise reader.NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    circuits = reader.read_circuits(text)
    for name in ("mdac", "ota"):
        if name not in circuits:
            raise reader.NetlistError(f"{path} has no subcircuit {name}")
    stage = circuits["mdac"]

    switches, amplifiers, others = {}, [], []
    for element in stage.elements:
        if element.model in reader.MOS_MODELS:
            switches[element.name] = reader.read_mosfet(element.line, element.text())
        elif element.model == "ota":
            amplifiers.append(element)
        elif element.model != cap_array.MODEL:
            others.append(element.name)
    others += sorted(set(switches) - set(SWITCHES))
    if others:
        raise reader.NetlistError(f"subcircuit mdac has devices the layout does not place: {' '.join(others)}")
    missing = [name for name in SWITCHES if name not in switches]
    if missing:
        raise reader.NetlistError(f"subcircuit mdac lacks devices the layout needs: {' '.join(missing)}")
    if len(amplifiers) != 1:
        raise reader.NetlistError(f"subcircuit mdac has {len(amplifiers)} ota instances; the layout places one")
    pins = dict(zip(circuits["ota"].ports, amplifiers[0].nodes))
    missing = [port for port in OTA_PORTS if port not in pins]
    if missing:
        raise reader.NetlistError(f"subcircuit ota has no port {' '.join(missing)}")

    found = Stage(stage.ports, switches, pins)
    check(found)
    return found


def check(stage):
    # the floorplan puts these nets in fixed places, so a schematic that moves one is refused
    switch = stage.switches
    supply = {"n": stage.net("vss"), "p": stage.net("vdd")}
    for mos in switch.values():
        if mos.body != supply[mos.kind]:
            raise reader.NetlistError(f"{mos.name} has its body on {mos.body}; the layout ties every "
                                      f"{mos.kind}mos body to {supply[mos.kind]}")
    if stage.net("vinn") != cap_array.TOP_NET:
        raise reader.NetlistError(f"the ota's vinn is on {stage.net('vinn')}, not on the cap array's top plates "
                                  f"({cap_array.TOP_NET})")
    if {switch["xmsum"].drain, switch["xmsum"].source} != {stage.net("vinn"), stage.net("vinp")}:
        raise reader.NetlistError("xmsum must join the ota's inputs, which the layout places side by side")
    inverter = switch["xminvp"], switch["xminvn"]
    if inverter[0].kind != "p" or inverter[1].kind != "n" or inverter[0].drain != inverter[1].drain or \
            inverter[0].gate != inverter[1].gate or inverter[0].source != supply["p"] or \
            inverter[1].source != supply["n"]:
        raise reader.NetlistError("xminvp and xminvn must form an inverter between the supplies")
    for name in ROW + ("xmsum",):
        if switch[name].kind != "n":
            raise reader.NetlistError(f"{name} is not an nmos device but is placed in an nmos row")
    terminals = {net for mos in switch.values() for net in (mos.drain, mos.source)}
    for plate in cap_array.BOTTOM_NETS:
        if plate not in terminals:
            raise reader.NetlistError(f"no switch reaches the cap array's bottom plates {plate}")


def build(stage, netlist, ota_gds, gds):
    import pya
    import draw

    class Board(draw.Canvas):
        LAYERS = dict(draw.LAYERS, **{
            "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
            "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2),
        })

        def layer(self, name):
            return self.layout.layer(*self.LAYERS[name])

        def region(self, name, region):
            self.cell.shapes(self.layer(name)).insert(region)

        def pin(self, name, text, box):
            self.box(f"{name}.pin", box.left, box.bottom, box.right, box.top)
            self.label(f"{name}.pin", text, box.center().x, box.center().y)

        def column(self, column, y1=None, y2=None):
            half = column.width // 2
            self.box("Metal3", column.x - half, column.y1 if y1 is None else y1, column.x + half,
                     column.y2 if y2 is None else y2)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    layout.read(ota_gds)
    ota = layout.cell("ota")
    if ota is None:
        raise RuntimeError(f"{ota_gds} has no cell ota")
    board = Board(layout, layout.create_cell("mdac"))
    switch = stage.switches
    net = stage.net
    summing, common, vss, vdd, vout = net("vinn"), net("vinp"), net("vss"), net("vdd"), net("vout")
    early = switch["xmsum"].gate
    clock, inverted = switch["xminvn"].gate, switch["xminvn"].drain

    # cap array, with nf towards the switch row and sum towards the gap
    units = cap_array.load(netlist)
    array = cap_array.build(layout, units.width_nm, units.length_nm, cap_array.plan(units.cs, units.cf),
                            nf_side="top", sum_side="right")

    # switch rows
    row = draw.Row("switch", "n", [draw.Unit(name, switch[name], switch[name].ng) for name in ROW], gates="top",
                   tap="bottom", band=["nf", "ns", switch["xmins"].source, switch["xmdac"].source, vss, inverted,
                                       common, vout])
    pmos = draw.Row("inverter", "p", [draw.Unit("xminvp", switch["xminvp"], switch["xminvp"].ng)],
                    gates="bottom", tap="top", band=[vdd, inverted])
    sampler = draw.Row("sum", "n", [draw.Unit("xmsum", switch["xmsum"], switch["xmsum"].ng)], gates="top",
                       tap="bottom", band=[summing, common])
    for each in (row, pmos, sampler):
        each.build(board)

    # The array and the rows over it fill the ota's height. The array sits as high as it can,
    # because its sum port is at its bottom and sum climbs from there to the ota's input.
    height = sum(each.extent("top") + each.band_height + each.extent("bottom") for each in (row, pmos))
    # the PMOS row's well reaches past its tap
    height += draw.row_gap(pmos, row) + ARRAY_SPACE + TGO_MARGIN + TAP_WELL
    outline = array.cell.bbox()
    lift = snap(max(0, ota.bbox().height() - outline.height() - height), 10)
    array_trans = pya.Trans(-outline.left, lift - outline.bottom)
    array_box = array_trans * outline
    ports = {name: [(layer, array_trans * box) for layer, box in boxes] for name, boxes in array.ports.items()}
    for name in (summing, vss, *cap_array.BOTTOM_NETS):
        if not ports.get(name):
            raise RuntimeError(f"the cap array has no port {name}")

    # Metal3 columns in the gap between the array and the ota, from the array outwards. ibias
    # shares the sampling clock's place, since it runs below the sum switch and the clock above.
    spots, x = {}, array_box.right + ARRAY_SPACE
    for name, width in ((vss, SUPPLY_COLUMN), (early, COLUMN), (common, COLUMN), (vdd, SUPPLY_COLUMN),
                        (vout, COLUMN)):
        spots[name] = draw.Column(name, x + width // 2, width)
        x += width + WIRE_SPACE
    spots[net("ibias")] = draw.Column(net("ibias"), spots[early].x, COLUMN)
    sampler.place_x(spots[common].x + COLUMN // 2 + SAMPLER_SPACE + sampler.units[0].width // 2)
    ota_left = max(x - WIRE_SPACE, sampler.right) + OTA_SPACE

    # ota, with its ports found from its labels
    ota_trans = pya.Trans(ota_left - ota.bbox().left, -ota.bbox().bottom)
    board.cell.insert(pya.CellInstArray(ota.cell_index(), ota_trans))
    pins = {port: ota_trans * box for port, box in ota_pins(layout, ota).items()}
    vinn = pins["vinn"]

    # the switch row right-aligned over the array, the inverter's PMOS over its NMOS
    row.place_x(0)
    row.place_x(array_box.right - TGO_MARGIN - (row.right - row.left) // 2)
    pmos.place_x(row.units[-1].x + row.units[-1].width // 2)
    pmos.place_y(snap(array_box.top + height - TAP_WELL))
    row.place_y(snap(pmos.bottom - draw.row_gap(pmos, row)))

    # the sum switch with its drain track on the level of the ota's inverting input
    sampler.place_y(0)
    offset = vinn.center().y - sampler.tracks[("band", summing)].y
    # a second placement would add a second tap rail
    sampler.tracks = {key: track for key, track in sampler.tracks.items() if not key[0].startswith("tap")}
    sampler.place_y(snap(sampler.top + offset))
    if sampler.tracks[("band", summing)].y != vinn.center().y:
        raise RuntimeError("the sum switch's drain track is off the ota's inverting input")

    for each in (row, pmos, sampler):
        each.draw()
    draw.draw_wells([pmos, row], board)
    draw.draw_wells([sampler], board)
    tracks = [track for each in (row, pmos, sampler) for track in each.tracks.values()]
    for track in tracks:
        track.core = (track.x1, track.x2)

    # the row's ports leave it on the left, up to the top edge
    edge = []
    x = row.left - PORT_SPACE
    for name in (switch["xmdac"].source, switch["xmins"].source, switch["xmins"].gate):
        members = [track for track in row.tracks.values() if track.net == name]
        for track in members:
            track.reach(x - COLUMN // 2, x + COLUMN // 2)
        edge.append(draw.Column(name, x, COLUMN, min(track.bottom for track in members),
                                max(track.top for track in members)))
        x -= COLUMN + WIRE_SPACE
    if x < array_box.left:
        raise RuntimeError("the ports of the switch row do not fit above the array")

    # the clock and its inverse between the two rows, clear of the bottom-plate landings
    landings = {}
    for name in cap_array.BOTTOM_NETS:
        track = row.tracks[("band", name)]
        cuts = sorted(cut.center().x for cut in track.cuts)
        landings[name] = (cuts[0] if name == "ns" else cuts[-1], track)
    keep = [(x - 700, x + 700) for x, _ in landings.values()]
    inner = [track for each in (row, pmos) for track in each.tracks.values() if track.net in (clock, inverted)]
    inner = draw.place_columns(inner, row.left, row.right, {}, {clock: keep, inverted: keep})

    # the ota's ports out to the gap, and the rows' tracks over to it
    for port, name in (("vss", vss), ("ibias", net("ibias")), ("vinp", common), ("vout", vout), ("vdd", vdd)):
        box = pins[port]
        link = draw.Track(name, f"ota_{port}", width=box.height(), y=box.center().y, canvas=board)
        link.reach(spots[name].x - spots[name].width // 2, box.left + 1000)
        link.core = (link.x1, link.x2)
        tracks.append(link)
    joined = [track for track in row.tracks.values() if track.net in (vss, common, vout)]
    joined += [track for track in pmos.tracks.values() if track.net == vdd]
    joined += [track for track in sampler.tracks.values() if track.net != summing]
    for track in joined:
        column = spots[track.net]
        track.reach(column.x - column.width // 2, column.x + column.width // 2)
    for column in spots.values():
        members = [track for track in tracks if track.net == column.net and
                   track.x1 <= column.x - column.width // 2 <= track.x2]
        column.y1 = min(track.bottom for track in members)
        column.y2 = max(track.top for track in members)
    gap = list(spots.values())

    # the sum switch's drain track runs on to the inverting input
    board.box("Metal2", sampler.tracks[("band", summing)].x2, vinn.bottom, vinn.left + 700, vinn.top)

    apart(tracks)
    draw.draw_tracks(tracks, [], board)
    for column in edge + inner + gap:
        board.column(column)
        half = column.width // 2
        for track in tracks:
            if track.net == column.net and track.x1 <= column.x - half and track.x2 >= column.x + half and \
                    column.y1 - 10 <= track.bottom and track.top <= column.y2 + 10:
                board.vias("Metal2", "Metal3", column.x - half, track.bottom, column.x + half, track.top)

    turn = route_sum(board, layout, ota, ota_trans, array_box, ports[summing], vinn, spots[vss], summing)
    for name in cap_array.BOTTOM_NETS:
        route_plate(board, ports[name][0], landings[name], array_box.top + PLATE_LEVELS[name])
    rail = next(track for key, track in row.tracks.items() if key[0].startswith("tap"))
    route_dummies(board, ports[vss], rail, spots[vss], array_box, turn, vinn.center().y)
    board.cell.insert(pya.CellInstArray(array.cell.cell_index(), array_trans))

    # ports on the edges, every one labelled
    area = board.cell.bbox()
    for column in edge + gap + [next(column for column in inner if column.net == clock)]:
        if column.net not in stage.ports:
            continue
        half = column.width // 2
        if column.net in (vss, net("ibias")):
            board.column(column, y1=area.bottom)
            pin = pya.Box(column.x - half, area.bottom, column.x + half, area.bottom + 1000)
        elif column.net == vout:
            pin = pya.Box(column.x - half, column.y2 - 1000, column.x + half, column.y2)
        else:
            board.column(column, y2=area.top)
            pin = pya.Box(column.x - half, area.top - 1000, column.x + half, area.top)
        board.pin("Metal3", column.net, pin)
    labels = set()
    for name in ("Metal3.pin", "TopMetal1.pin"):
        labels |= {shape.text.string for shape in board.cell.shapes(board.layer(name)).each() if shape.is_text()}
    missing = [port for port in stage.ports + [summing] if port not in labels]
    if missing:
        raise RuntimeError(f"ports without a label: {' '.join(missing)}")

    draw.write(layout, gds, "mdac")
    box = board.cell.dbbox()
    print(f"mdac: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {gds}")


def route_sum(board, layout, ota, ota_trans, array_box, ports, vinn, shield_column, summing):
    import pya

    # one stack at the end of the inverting input, inside a ring of vss on Metal3 to Metal5
    x, y = vinn.left + 350, vinn.center().y
    board.via("Metal2", "TopMetal1", x, y, 2, 2)
    pad = pya.Box(x - 350, y - 310, x + 350, y + 310)
    hole = pad.enlarged(SHIELD_GAP, SHIELD_GAP)
    ring = pya.Region(hole.enlarged(SHIELD_WIDTH, SHIELD_WIDTH)) - pya.Region(hole)
    clear(layout, ota, ota_trans, "Metal3", hole.enlarged(SHIELD_WIDTH + 400, SHIELD_WIDTH + 400))
    for name in ("Metal3", "Metal4", "Metal5"):
        board.region(name, ring)
    for side in (pya.Box(hole.left - SHIELD_WIDTH, hole.bottom, hole.left, hole.top),
                 pya.Box(hole.right, hole.bottom, hole.right + SHIELD_WIDTH, hole.top)):
        board.vias("Metal3", "Metal5", side.left, side.bottom, side.right, side.top)

    # TopMetal1 from the array's port, over a vss Metal5 ribbon that joins the ring
    tops = [box for layer, box in ports if layer == "TopMetal1"]
    if not tops:
        raise RuntimeError("the cap array's sum port is not on TopMetal1")
    port = min(tops, key=lambda box: abs(box.center().y - y))
    half = SUM_WIDTH // 2
    turn = None
    if port.bottom + half <= y <= port.top - half:
        route = pya.Region(pya.Box(port.right - 10, y - half, x, y + half))
    else:
        turn = array_box.right + ARRAY_SPACE + TM1_SPACE + half
        low, high = sorted((port.center().y, y))
        route = pya.Region(pya.Box(port.right - 10, port.bottom, turn + half, port.top))
        route += pya.Region(pya.Box(turn - half, low - half, turn + half, high + half))
        route += pya.Region(pya.Box(turn - half, y - half, x, y + half))
        route &= pya.Region(pya.Box(array_box.left, array_box.bottom, x + half, y + half))
    board.region("TopMetal1", route)
    ribbon = route.sized(RIBBON_MARGIN) & pya.Region(pya.Box(array_box.right + ARRAY_SPACE, array_box.bottom,
                                                               hole.left, y + 2 * half))
    board.region("Metal5", ribbon)
    board.via("Metal3", "Metal5", shield_column.x, y, 2, 2)
    middle = turn if turn is not None else (array_box.right + hole.left) // 2
    board.pin("TopMetal1", summing, pya.Box(middle - half, y - half, middle + half, y + half))
    return turn


def route_plate(board, port, landing, level):
    # up from the array's port, across over the row's tap and up to a stack on the drain strip
    layer, box = port
    x, track = landing
    middle = box.center().x
    half = max(300, min(box.width(), 1000) // 2)
    board.box(layer, middle - half, box.top - 10, middle + half, level + half)
    board.box(layer, min(middle, x) - half, level - half, max(middle, x) + half, level + half)
    board.box(layer, x - half, level - half, x + half, track.y)
    board.via("Metal2", layer, x, track.y, 2, 2)


def route_dummies(board, ports, rail, column, array_box, turn, sum_y):
    # the dummy ring's vss up to the row's tap rail and across to the vss column
    for layer, box in ports:
        if box.top >= array_box.top - 10:
            middle = box.center().x
            if not rail.core[0] <= middle <= rail.core[1]:
                continue
            half = max(300, min(box.width(), 2000) // 2)
            # the stack goes down at the rail's far end, clear of the bottom-plate landings
            end = rail.core[1] - 400
            board.box(layer, middle - half, box.top - 10, middle + half, rail.y + half)
            board.box(layer, min(middle, end) - half, rail.y - half, max(middle, end) + half, rail.y + half)
            board.via("Metal2", layer, end, rail.y, 2, 2)
        elif box.right >= array_box.right - 10 and box.top < sum_y - 3000:
            middle = box.center().y
            half = max(300, min(box.height(), 2000) // 2)
            # on Metal5 it runs on into the ribbon under sum
            end = turn if layer == "Metal5" and turn is not None else column.x + column.width // 2
            board.box(layer, box.right - 10, middle - half, end, middle + half)
            if layer != "Metal3":
                board.via("Metal3", layer, column.x, middle, 2, 2)


def apart(tracks):
    # Tracks stretched across the gap from both sides could meet another net's. Such a short is
    # refused here rather than left to LVS; spacing is left to DRC.
    for index, first in enumerate(tracks):
        for second in tracks[index + 1:]:
            if first.net == second.net:
                continue
            if first.x1 <= second.x2 and second.x1 <= first.x2 and first.bottom <= second.top and \
                    second.bottom <= first.top:
                raise RuntimeError(f"the Metal2 tracks of {first.net} and {second.net} meet near "
                                   f"x = {max(first.x1, second.x1) / 1000:.2f} um, y = {first.y / 1000:.2f} um")


def ota_pins(layout, cell):
    import pya

    pin = layout.find_layer(10, 2)
    metal = layout.find_layer(10, 0)
    if pin is None or metal is None:
        raise RuntimeError("the ota has no Metal2 pins")
    wires = pya.Region(cell.begin_shapes_rec(metal)).merged()
    pads = [shape.box for shape in cell.shapes(pin).each() if shape.is_box()]
    found = {}
    for shape in cell.shapes(pin).each():
        if not shape.is_text():
            continue
        point = pya.Point(shape.text.x, shape.text.y)
        under = [box for box in pads if box.contains(point)]
        wire = wires.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1)))
        if len(under) != 1 or wire.is_empty():
            raise RuntimeError(f"the ota's pin {shape.text.string} is not on a Metal2 track")
        span = wire.bbox()
        found[shape.text.string] = pya.Box(span.left, under[0].bottom, span.right, under[0].top)
    missing = [port for port in OTA_PORTS if port not in found]
    if missing:
        raise RuntimeError(f"the ota has no pin {' '.join(missing)}")
    return found


def clear(layout, cell, trans, name, box):
    import pya
    from draw import LAYERS

    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return
    shapes = pya.Region(cell.begin_shapes_rec(index)).transformed(trans)
    if not (shapes & pya.Region(box)).is_empty():
        raise RuntimeError(f"the shield around the sum stack would touch the ota's {name} near {box}")


if __name__ == "__main__":
    source = globals().get("netlist", "build/xschem/mdac.spice")
    target = globals().get("gds", "build/gds/mdac.gds")
    amplifier = globals().get("ota", "build/gds/ota.gds")
    try:
        build(load(source), source, amplifier, target)
    except (reader.NetlistError, cap_array.ArrayError, RuntimeError) as error:
        print(f"mdac.py: {error}", file=sys.stderr)
        sys.exit(1)
