import klayout.db as db

LAYERS = {"MIM": (36, 0), "Vmim": (129, 0), "TopMetal1": (126, 0), "TopMetal1.text": (126, 25), "TopVia1": (125, 0),
          "Metal5": (67, 0), "Metal5.text": (67, 25), "Via4": (66, 0), "Metal4": (50, 0), "Metal4.text": (50, 25)}
UNIT = 6000
RIM = 600
INSET = 500
PITCH = 10000
CUT = 400
ORDER = ["DDDDDDDD",
         "DSSSSSSD",
         "DFSFSFSD",
         "DSFSFSFD",
         "DSSSSSSD",
         "DDDDDDDD"]

NETLIST = """\
* array units of the stage
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
{units}
.ends
"""


def netlist(path, cs=18, cf=6, size="6u"):
    lines = [f"XCs{index} sum ns cap_cmim w={size} l={size} m=1" for index in range(1, cs + 1)]
    lines += [f"XCf{index} sum nf cap_cmim w={size} l={size} m=1" for index in range(1, cf + 1)]
    path.write_text(NETLIST.format(units="\n".join(lines)))
    return path


class Drawing:
    def __init__(self, order, cell_name="mdac_caps"):
        self.order = order
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mdac")
        self.cell = self.layout.create_cell(cell_name)
        self.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))

    def text(self, name, label, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Text(label, db.Trans(x, y)))

    def origin(self, row, column):
        return column * PITCH, (len(self.order) - 1 - row) * PITCH

    def write(self, path):
        self.layout.write(str(path))
        return path


# shift and grow map (row, column) of the order to nm; drop and floating list positions whose unit
# is left out or has no Vmim
def draw(path, order=ORDER, shift=None, grow=None, drop=(), floating=(), split_ns=False, cell_name="mdac_caps"):
    shift, grow = shift or {}, grow or {}
    drawing = Drawing(order, cell_name)
    rows, columns = len(order), len(order[0])

    for row, line in enumerate(order):
        for column, letter in enumerate(line):
            if (row, column) in drop:
                continue
            x, y = drawing.origin(row, column)
            dx, dy = shift.get((row, column), (0, 0))
            width, length = (UNIT + extra for extra in grow.get((row, column), (0, 0)))
            x, y = x + dx, y + dy
            drawing.box("MIM", x, y, x + width, y + length)
            drawing.box("Metal5", x - RIM, y - RIM, x + UNIT + RIM, y + UNIT + RIM)
            drawing.box("TopMetal1", x + INSET, y + INSET, x + UNIT - INSET, y + UNIT - INSET)
            if (row, column) not in floating:
                drawing.box("Vmim", x + 2800, y + 2800, x + 3200, y + 3200)
            if letter in "SF":
                via = x + (1500 if letter == "S" else 4500)
                drawing.box("Via4", via - CUT // 2, y + 3000 - CUT // 2, via + CUT // 2, y + 3000 + CUT // 2)

    # sum: a TopMetal1 strip along each core row, joined at the left
    first_x, _ = drawing.origin(0, 1)
    last_x, _ = drawing.origin(0, columns - 2)
    spine = first_x - 2500
    middles = [drawing.origin(row, 0)[1] + UNIT // 2 for row in range(1, rows - 1)]
    for middle in middles:
        drawing.box("TopMetal1", spine, middle - 500, last_x + UNIT - INSET, middle + 500)
    drawing.box("TopMetal1", spine, min(middles) - 500, spine + 1000, max(middles) + 500)
    drawing.text("TopMetal1.text", "sum", spine + 500, middles[0])

    # ns up to a Metal4 bar under the top ring, nf down to one under the bottom ring
    ns_y = drawing.origin(0, 0)[1] + UNIT // 2
    nf_y = drawing.origin(rows - 1, 0)[1] + UNIT // 2
    for column in range(1, columns - 1):
        x, _ = drawing.origin(0, column)
        letters = [(row, order[row][column]) for row in range(1, rows - 1)]
        cs = [drawing.origin(row, column)[1] + 3000 for row, letter in letters if letter == "S"]
        cf = [drawing.origin(row, column)[1] + 3000 for row, letter in letters if letter == "F"]
        if cs:
            drawing.box("Metal4", x + 1000, min(cs) - 500, x + 2000, ns_y + 500)
        if cf:
            drawing.box("Metal4", x + 4000, nf_y - 500, x + 5000, max(cf) + 500)
    if split_ns:
        half = drawing.origin(0, columns // 2)[0]
        drawing.box("Metal4", first_x + 1000, ns_y - 500, half - 3000, ns_y + 500)
        drawing.box("Metal4", half + 1000, ns_y - 500, last_x + 2000, ns_y + 500)
        drawing.text("Metal4.text", "ns", first_x + 1500, ns_y)
        drawing.text("Metal4.text", "ns", last_x + 1500, ns_y)
    else:
        drawing.box("Metal4", first_x + 1000, ns_y - 500, last_x + 2000, ns_y + 500)
        drawing.text("Metal4.text", "ns", first_x + 1500, ns_y)
    drawing.box("Metal4", first_x + 4000, nf_y - 500, last_x + 5000, nf_y + 500)
    drawing.text("Metal4.text", "nf", first_x + 4500, nf_y)

    # vss: the ring's plates strapped on Metal5 and on TopMetal1 with a TopVia1 between
    ring = [(0, column) for column in range(columns)] + [(row, columns - 1) for row in range(1, rows)] + \
           [(rows - 1, column) for column in range(columns - 2, -1, -1)] + [(row, 0) for row in range(rows - 2, 0, -1)]
    for first, second in zip(ring, ring[1:] + ring[:1]):
        (x1, y1), (x2, y2) = sorted([drawing.origin(*first), drawing.origin(*second)])
        if y1 == y2:
            drawing.box("Metal5", x1 + UNIT, y1 + 2000, x2, y1 + 4000)
            drawing.box("TopMetal1", x1 + UNIT - 1000, y1 + 2000, x2 + 1000, y1 + 4000)
            via = (x1 + UNIT + x2) // 2
            drawing.box("TopVia1", via - 210, y1 + 2790, via + 210, y1 + 3210)
        else:
            drawing.box("Metal5", x1 + 2000, y1 + UNIT, x1 + 4000, y2)
            drawing.box("TopMetal1", x1 + 2000, y1 + UNIT - 1000, x1 + 4000, y2 + 1000)
            via = (y1 + UNIT + y2) // 2
            drawing.box("TopVia1", x1 + 2790, via - 210, x1 + 3210, via + 210)
    x, y = drawing.origin(0, 0)
    drawing.text("Metal5.text", "vss", x + UNIT + 2000, y + 3000)
    return drawing.write(path)
