import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from namset import netlist as reader  # noqa: E402
from rules import COLUMN, TGO_MARGIN, snap  # noqa: E402

SWITCHES = ("xmsum", "xmins", "xminf", "xmdac", "xmfb", "xmrst", "xminvp", "xminvn")
# the switch row above the array, from the left; the inverter's PMOS sits over the last unit
ROW = ("xmdac", "xmins", "xminf", "xmfb", "xmrst", "xminvn")
OTA_PORTS = ("vdd", "vss", "ibias", "vinp", "vinn", "vout")

# spacing of the top-level wiring
WIRE_SPACE = 600
SUPPLY_COLUMN = 1000
ARRAY_SPACE = 700
OTA_SPACE = 900
SUM_WIDTH = 2000
SHIELD_GAP = 700
SHIELD_WIDTH = 500
RIBBON_MARGIN = 510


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
        elif element.model != "cap_cmim":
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
    summing = {switch["xmsum"].drain, switch["xmsum"].source}
    if summing != {stage.net("vinn"), stage.net("vinp")}:
        raise reader.NetlistError("xmsum must join the ota's inputs, which the layout places side by side")
    inverter = switch["xminvp"], switch["xminvn"]
    if inverter[0].kind != "p" or inverter[1].kind != "n" or inverter[0].drain != inverter[1].drain or \
            inverter[0].gate != inverter[1].gate or inverter[0].source != supply["p"] or \
            inverter[1].source != supply["n"]:
        raise reader.NetlistError("xminvp and xminvn must form an inverter between the supplies")
    for name in ROW + ("xmsum",):
        if switch[name].kind != "n":
            raise reader.NetlistError(f"{name} is not an nmos device but is placed in an nmos row")


def build(stage, netlist, ota_gds, gds):
    import pya
    import draw
    import cap_array

    class Board(draw.Canvas):
        LAYERS = dict(draw.LAYERS, **{
            "Metal1.pin": (8, 2), "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
            "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "TopVia1": (125, 0),
            "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2),
        })

        def layer(self, name):
            return self.layout.layer(*self.LAYERS[name])

        def region(self, name, shape):
            self.cell.shapes(self.layer(name)).insert(shape)

        def pin(self, name, text, box):
            self.box(f"{name}.pin", box.left, box.bottom, box.right, box.top)
            self.label(f"{name}.pin", text, box.center().x, box.center().y)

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
    summing, common = net("vinn"), net("vinp")
    p1e = switch["xmsum"].gate
    clock, inverted = switch["xminvn"].gate, switch["xminvn"].drain

    # cap array
    width_nm, length_nm, cs_count, cf_count = cap_array.load(netlist)
    array = cap_array.build(layout, width_nm, length_nm, cap_array.plan(cs_count, cf_count),
                            nf_side="top", sum_side="right")
    outline = array.cell.bbox()
    array_box = pya.Box(0, 0, outline.width(), outline.height())
    array_trans = pya.Trans(-outline.left, -outline.bottom)
    ports = {name: [(layer, array_trans * box) for layer, box in boxes] for name, boxes in array.ports.items()}
    for name in ("sum", "ns", "nf", "vss"):
        if not ports.get(name):
            raise RuntimeError(f"the cap array has no port {name}")
    bottom_plates = {}
    for name in ("ns", "nf"):
        nets = {mos_net for mos in switch.values() for mos_net in (mos.drain, mos.source)}
        bottom_plates[name] = name if name in nets else None
        if bottom_plates[name] is None:
            raise reader.NetlistError(f"no switch reaches the cap array's {name}")

    # switch rows
    units = [draw.Unit(name, switch[name], switch[name].ng) for name in ROW]
    band = ["nf", "ns", switch["xmins"].source, switch["xmdac"].source, net("vss"), inverted, common, net("vout")]
    row = draw.Row("switch", "n", units, gates="top", tap="bottom", band=band)
    row.build(board)
    pmos = draw.Row("inverter", "p", [draw.Unit("xminvp", switch["xminvp"], switch["xminvp"].ng)],
                    gates="bottom", tap="top", band=[net("vdd"), inverted])
    pmos.build(board)
    sampler = draw.Row("sum", "n", [draw.Unit("xmsum", switch["xmsum"], switch["xmsum"].ng)], gates="top",
                       tap="bottom", band=[summing, common])
    sampler.build(board)

    # the columns between the array and the ota, from the array outwards
    left = array_box.right + ARRAY_SPACE
    spots = {}
    for name, width in ((net("vss"), SUPPLY_COLUMN), (p1e, COLUMN), (common, COLUMN), (net("vout"), COLUMN),
                        (net("vdd"), SUPPLY_COLUMN)):
        spots[name] = (left + width // 2, width)
        left += width + WIRE_SPACE
    # ibias runs under the ota's lower half, where the sampling clock does not reach
    spots[net("ibias")] = spots[p1e]
    sample_x = spots[common][0] + COLUMN // 2 + WIRE_SPACE + 400
    sampler.place_x(sample_x + sampler.units[0].width // 2)
    ota_left = max(left - WIRE_SPACE + OTA_SPACE, sampler.right + OTA_SPACE)

    # ota, with its ports found from its labels
    ota_box = ota.bbox()
    ota_trans = pya.Trans(ota_left - ota_box.left, -ota_box.bottom)
    board.cell.insert(pya.CellInstArray(ota.cell_index(), ota_trans))
    pins = {port: ota_trans * box for port, box in ota_pins(layout, ota).items()}
    ota_area = ota_trans * ota_box

    # the switch row right-aligned over the array, the inverter's PMOS over its NMOS
    row.place_x(0)
    row.place_x(array_box.right - 300 - (row.right - row.left) // 2)
    inverter_unit = row.units[-1]
    pmos.place_x(inverter_unit.x + inverter_unit.width // 2)
    height = (row.extent("top") + row.band_height + row.extent("bottom") + draw.row_gap(pmos, row) +
              pmos.extent("top") + pmos.band_height + pmos.extent("bottom"))
    strip_bottom = array_box.top + ARRAY_SPACE + TGO_MARGIN
    pmos.place_y(snap(strip_bottom + height))
    row.place_y(snap(pmos.bottom - draw.row_gap(pmos, row)))

    # the sum switch with its drain track on the level of the ota's inverting input
    vinn = pins["vinn"]
    sampler.place_y(0)
    offset = vinn.center().y - sampler.tracks[("band", summing)].y
    # a second placement would add a second tap rail
    sampler.tracks = {key: track for key, track in sampler.tracks.items() if not key[0].startswith("tap")}
    sampler.place_y(snap(sampler.top + offset))
    if sampler.tracks[("band", summing)].y != vinn.center().y:
        raise RuntimeError("the sum switch's drain track does not meet the ota's inverting input")

    for each in (row, pmos, sampler):
        each.draw()
    draw.draw_wells([pmos, row], board)
    draw.draw_wells([sampler], board)

    rows = (row, pmos, sampler)
    tracks = [track for each in rows for track in each.tracks.values()]
    for track in tracks:
        track.core = (track.x1, track.x2)

    # ports of the switch row leave it on the left, up to the top edge
    edge_nets = [net for net in (switch["xmdac"].source, switch["xmins"].source, switch["xmins"].gate)
                 if net in stage.ports]
    x = row.left - 900
    port_columns = []
    for name in edge_nets:
        column = draw.Column(name, x, COLUMN)
        for track in tracks:
            if track.net == name and track in row.tracks.values():
                track.reach(x - COLUMN // 2, x + COLUMN // 2)
        port_columns.append(column)
        x -= COLUMN + WIRE_SPACE
    if x < 0:
        raise RuntimeError("the ports of the switch row do not fit above the array")

    # bottom plates come up on their own metal to stacks on the drain strips
    landings = {}
    for name in ("nf", "ns"):
        track = row.tracks[("band", name)]
        cuts = sorted(cut.center().x for cut in track.cuts)
        landings[name] = (cuts[0] if name == "ns" else cuts[-1], track)
    keep = [(x - 700, x + 700) for x, _ in landings.values()]
    inner = [track for track in row.tracks.values() if track.net in (clock, inverted)]
    inner += [track for track in pmos.tracks.values() if track.net in (clock, inverted)]
    inner_columns = draw.place_columns(inner, row.left, row.right, {}, {clock: keep, inverted: keep})

    # gap columns and the ota's wires out to them
    links = []
    for port, name in (("vss", net("vss")), ("ibias", net("ibias")), ("vinp", common), ("vout", net("vout")),
                       ("vdd", net("vdd"))):
        box = pins[port]
        link = draw.Track(name, f"ota_{port}", width=box.height(), y=box.center().y, canvas=board)
        link.reach(spots[name][0] - spots[name][1] // 2, box.left + 1000)
        link.core = (link.x1, link.x2)
        links.append(link)
    joined = {net("vss"): [row.tracks[key] for key in row.tracks if row.tracks[key].net == net("vss")] +
              [sampler.tracks[key] for key in sampler.tracks if sampler.tracks[key].net == net("vss")],
              p1e: [sampler.tracks[("top", p1e)]],
              common: [row.tracks[("band", common)], sampler.tracks[("band", common)]],
              net("vout"): [row.tracks[("band", net("vout"))]],
              net("vdd"): [track for track in pmos.tracks.values() if track.net == net("vdd")]}
    for name, members in joined.items():
        x, width = spots[name]
        for track in members:
            track.reach(x - width // 2, x + width // 2)
    gap_columns = []
    for name, (x, width) in spots.items():
        members = [track for track in tracks + links if track.net == name and track.x1 <= x - width // 2]
        column = draw.Column(name, x, width, min(track.bottom for track in members),
                             max(track.top for track in members))
        gap_columns.append(column)
    gap_columns = [column for column in gap_columns if column.net not in (net("ibias"), p1e)] + \
        [column for column in gap_columns if column.net in (net("ibias"), p1e)]
    ibias_column = next(column for column in gap_columns if column.net == net("ibias"))
    p1e_column = next(column for column in gap_columns if column.net == p1e)
    ibias_members = [link for link in links if link.net == net("ibias")]
    ibias_column.y1, ibias_column.y2 = 0, max(link.top for link in ibias_members)
    p1e_column.y1 = sampler.tracks[("top", p1e)].bottom

    # the sum switch's drain track runs on to the inverting input
    sum_track = sampler.tracks[("band", summing)]
    board.box("Metal2", sum_track.x2, vinn.bottom, vinn.left + 700, vinn.top)

    columns = port_columns + inner_columns + gap_columns
    for column in port_columns:
        members = [track for track in row.tracks.values() if track.net == column.net]
        column.y1 = min(track.bottom for track in members)
        column.y2 = max(track.top for track in members)
    draw.draw_tracks(tracks + links, [], board)
    for column in columns:
        members = [track for track in tracks + links if track.net == column.net and
                   track.x1 <= column.x - column.width // 2 and track.x2 >= column.x + column.width // 2 and
                   track.bottom >= column.y1 - 10 and track.top <= column.y2 + 10]
        board.box("Metal3", column.x - column.width // 2, column.y1, column.x + column.width // 2, column.y2)
        for track in members:
            board.vias("Metal2", "Metal3", column.x - column.width // 2, track.bottom,
                       column.x + column.width // 2, track.top)

    # sum: one stack onto the inverting input, shielded on Metal3 to Metal5
    stack_x, stack_y = vinn.left + 350, vinn.center().y
    board.via("Metal2", "TopMetal1", stack_x, stack_y, 2, 2)
    pad = pya.Box(stack_x - 350, stack_y - 310, stack_x + 350, stack_y + 310)
    hole = pad.enlarged(SHIELD_GAP, SHIELD_GAP)
    ring = pya.Region(hole.enlarged(SHIELD_WIDTH, SHIELD_WIDTH)) - pya.Region(hole)
    for name in ("Metal3", "Metal4", "Metal5"):
        board.region(name, ring)
    for side in (pya.Box(hole.left - SHIELD_WIDTH, hole.bottom, hole.left, hole.top),
                 pya.Box(hole.right, hole.bottom, hole.right + SHIELD_WIDTH, hole.top)):
        board.vias("Metal3", "Metal5", side.left, side.bottom, side.right, side.top)
    clear(layout, ota, ota_trans, "Metal3", hole.enlarged(SHIELD_WIDTH + 400, SHIELD_WIDTH + 400))

    sum_ports = [box for layer, box in ports["sum"] if layer == "TopMetal1"]
    if not sum_ports:
        raise RuntimeError("the cap array's sum port is not on TopMetal1")
    sum_port = min(sum_ports, key=lambda box: abs(box.center().y - stack_y))
    half = SUM_WIDTH // 2
    if sum_port.bottom + half <= stack_y <= sum_port.top - half:
        turn = None
        route = pya.Region(pya.Box(sum_port.right - 10, stack_y - half, stack_x, stack_y + half))
    else:
        # out of the port at its own height, then along the gap to the level of the stack
        turn = array_box.right + ARRAY_SPACE + 1640 + half
        low, high = sorted((sum_port.center().y, stack_y))
        route = pya.Region(pya.Box(sum_port.right - 10, sum_port.bottom, turn + half, sum_port.top))
        route += pya.Region(pya.Box(turn - half, low - half, turn + half, high + half))
        route += pya.Region(pya.Box(turn - half, stack_y - half, stack_x, stack_y + half))
        route = route & pya.Region(pya.Box(0, array_box.bottom, 10 ** 7, 10 ** 7))
    board.region("TopMetal1", route)
    ribbon = route.sized(RIBBON_MARGIN) & pya.Region(pya.Box(array_box.right + ARRAY_SPACE, array_box.bottom,
                                                               hole.left, 10 ** 7))
    board.region("Metal5", ribbon)
    vss_x, vss_width = spots[net("vss")]
    board.via("Metal3", "Metal5", vss_x, stack_y, 2, 2)
    pin_x = turn if turn is not None else (array_box.right + hole.left) // 2
    board.pin("TopMetal1", summing, pya.Box(pin_x - half, stack_y - half, pin_x + half, stack_y + half))

    # bottom plates of Cs and Cf up to the switch row
    level = {"nf": array_box.top + 1000, "ns": array_box.top + 2400}
    for name in ("nf", "ns"):
        x, track = landings[name]
        layer, box = ports[name][0]
        top_y = track.y
        middle = box.center().x
        half = max(300, min(box.width(), 1000) // 2)
        board.box(layer, middle - half, box.top - 10, middle + half, level[name] + half)
        board.box(layer, min(middle, x) - half, level[name] - half, max(middle, x) + half, level[name] + half)
        board.box(layer, x - half, level[name] - half, x + half, top_y)
        board.via("Metal2", layer, x, top_y, 2, 2)

    # vss of the array's dummy ring, out to the vss column or up to the row's tap rail
    rail = next(track for key, track in row.tracks.items() if key[0].startswith("tap"))
    for layer, box in ports["vss"]:
        if box.top >= array_box.top - 10:
            middle = box.center().x
            half = max(300, min(box.width(), 2000) // 2)
            if not rail.core[0] <= middle <= rail.core[1]:
                continue
            # the stack goes down at the rail's far end, clear of the bottom-plate landings
            end = rail.core[1] - 400
            board.box(layer, middle - half, box.top - 10, middle + half, rail.y + half)
            board.box(layer, min(middle, end) - half, rail.y - half, max(middle, end) + half, rail.y + half)
            board.via("Metal2", layer, end, rail.y, 2, 2)
        elif box.right >= array_box.right - 10 and box.top < stack_y - 3000:
            middle = box.center().y
            half = max(300, min(box.height(), 2000) // 2)
            # on Metal5 it runs on into the shield under sum
            end = turn if layer == "Metal5" and turn is not None else vss_x + vss_width // 2
            board.box(layer, box.right - 10, middle - half, end, middle + half)
            if layer != "Metal3":
                board.via("Metal3", layer, vss_x, middle, 2, 2)

    # array
    board.cell.insert(pya.CellInstArray(array.cell.cell_index(), array_trans))

    # ports on the edges, labelled
    area = board.cell.bbox()
    top_edge, bottom_edge = area.top, area.bottom
    for column in port_columns + [column for column in gap_columns if column.net in stage.ports]:
        if column.net in (net("vss"), net("ibias")):
            column.y1 = bottom_edge
            board.box("Metal3", column.x - column.width // 2, bottom_edge, column.x + column.width // 2,
                      column.y2)
            pin = pya.Box(column.x - column.width // 2, bottom_edge, column.x + column.width // 2, bottom_edge + 1000)
        elif column.net == net("vout"):
            pin = pya.Box(column.x - column.width // 2, column.y2 - 1000, column.x + column.width // 2, column.y2)
        else:
            board.box("Metal3", column.x - column.width // 2, column.y1, column.x + column.width // 2, top_edge)
            pin = pya.Box(column.x - column.width // 2, top_edge - 1000, column.x + column.width // 2, top_edge)
        board.pin("Metal3", column.net, pin)
    clock_column = next(column for column in inner_columns if column.net == clock)
    board.box("Metal3", clock_column.x - clock_column.width // 2, clock_column.y1,
              clock_column.x + clock_column.width // 2, top_edge)
    board.pin("Metal3", clock, pya.Box(clock_column.x - clock_column.width // 2, top_edge - 1000,
                                       clock_column.x + clock_column.width // 2, top_edge))
    labelled = {column.net for column in port_columns + gap_columns} | {summing, clock}
    missing = [port for port in stage.ports if port not in labelled]
    if missing:
        raise RuntimeError(f"ports without a label: {' '.join(missing)}")

    for cell in list(layout.each_cell()):
        if cell.is_proxy():
            cell.name = f"mdac_{cell.basic_name()}_{cell.cell_index()}"
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    os.makedirs(os.path.dirname(os.path.abspath(gds)), exist_ok=True)
    layout.write(gds, options)
    box = board.cell.dbbox()
    print(f"mdac: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2, written to {gds}")
    return ota_area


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
        raise RuntimeError(f"the sum shield would touch the ota's {name} near {box}")


if __name__ == "__main__":
    source = globals().get("netlist", "build/xschem/mdac.spice")
    target = globals().get("gds", "build/gds/mdac.gds")
    amplifier = globals().get("ota", "build/gds/ota.gds")
    try:
        build(load(source), source, amplifier, target)
    except (reader.NetlistError, RuntimeError) as error:
        print(f"mdac.py: {error}", file=sys.stderr)
        sys.exit(1)
