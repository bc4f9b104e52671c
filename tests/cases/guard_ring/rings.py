import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0)}
TAP = 1000
CUT = 160
RUN = 180
INNER = db.Box(-2000, -2000, 7000, 5000)
SIDES = ("bottom", "top", "left", "right")


# runs maps a cut's number (from 1) to the run after it; other runs are 180 nm
def cuts_along(start, end, runs):
    spans, position = [], start + 90
    while position + CUT <= end:
        spans.append((position, position + CUT))
        position += CUT + runs.get(len(spans), RUN)
    return spans


def ring_pieces(inner):
    outer = inner.enlarged(TAP, TAP)
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


class Drawing:
    def __init__(self, cell_name="ota_pair"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota")
        self.cell = self.layout.create_cell(cell_name)
        self.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))

    def box(self, name, box):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    def devices(self, boxes=(db.Box(0, 0, 2000, 3000), db.Box(3000, 0, 5000, 3000))):
        for active in boxes:
            self.box("Activ", active)
            middle = active.center().x
            self.box("GatPoly", db.Box(middle - 100, active.bottom - 400, middle + 100, active.top + 400))
            self.box("pSD", active.enlarged(300, 300))

    def ring(self, inner=INNER, gap=0, bare=(), unstrapped=(), runs=None, implant="n"):
        runs = runs or {}
        for side, piece in ring_pieces(inner).items():
            if side == "right":
                piece.top -= gap
            self.box("Activ", piece)
            if implant == "p":
                self.box("pSD", piece)
            if side not in unstrapped:
                self.box("Metal1", piece.enlarged(-30, -30))
            if side in bare:
                continue
            middle = piece.center()
            if side in ("bottom", "top"):
                for low, high in cuts_along(piece.left, piece.right, runs.get(side, {})):
                    self.box("Cont", db.Box(low, middle.y - CUT // 2, high, middle.y + CUT // 2))
            else:
                for low, high in cuts_along(piece.bottom, piece.top, runs.get(side, {})):
                    self.box("Cont", db.Box(middle.x - CUT // 2, low, middle.x + CUT // 2, high))

    def well(self, inner=INNER):
        self.box("NWell", inner.enlarged(TAP + 240, TAP + 240))

    def write(self, path):
        self.layout.write(str(path))
        return path


def clean(path, **ring):
    drawing = Drawing()
    drawing.devices()
    drawing.ring(**ring)
    drawing.well()
    return drawing.write(path)


def open_by_one_step(path):
    return clean(path, gap=5)


def uncontacted_side(path, side):
    return clean(path, bare=(side,))


def unstrapped_side(path, side):
    return clean(path, unstrapped=(side,))


def long_runs(path, runs):
    return clean(path, runs={"left": runs})


def p_tap(path):
    return clean(path, implant="p")


def no_ring(path):
    drawing = Drawing()
    drawing.devices()
    drawing.well()
    return drawing.write(path)


def outside_nwell(path):
    drawing = Drawing()
    drawing.devices()
    drawing.ring()
    return drawing.write(path)


def gate_outside(path):
    drawing = Drawing()
    drawing.devices()
    drawing.devices([db.Box(10000, 0, 12000, 3000)])
    drawing.ring()
    drawing.well()
    return drawing.write(path)


def no_gates(path):
    drawing = Drawing()
    drawing.ring()
    drawing.well()
    return drawing.write(path)


def nested(path, inner_implant, outer_implant):
    drawing = Drawing()
    drawing.devices()
    drawing.ring(implant=inner_implant)
    drawing.ring(inner=INNER.enlarged(3000, 3000), implant=outer_implant)
    drawing.well(INNER.enlarged(3000, 3000) if outer_implant == "n" else INNER)
    return drawing.write(path)


def without_pair(path):
    drawing = Drawing("ota_input")
    drawing.devices()
    drawing.ring()
    drawing.well()
    return drawing.write(path)
