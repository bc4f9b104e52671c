# sizes in nm, from the SG13G2 layout rules and the kit's PCells


def snap(value, grid=5):
    return grid * round(value / grid)


def snap_down(value, grid=10):
    return grid * (value // grid)


def fit(length, size, space, margin):
    return max(1, (length - 2 * margin + space) // (size + space))


def mos_width(l_nm, ng):
    # active length of an nmosHV or pmosHV PCell
    return 300 + ng * (l_nm + 380)


# cuts
CONT = dict(size=160, space=180, margin=70)
VIA = dict(size=190, space=220, margin=50)

# gate bars and tracks
POLY_END = 180
BAR = 400
BAR_METAL = 300
STUB = 300
LEVEL = 500
LEVEL_PITCH = 800
TRACK_SPACE = 300
TRACK_MAX = 1000
TRACK_THIN = 300

# implants, wells and taps
TGO_MARGIN = 300
PSD_SIDE = 180
PSD_END = 400
WELL = 620
TAP = 1000
TAP_GAP = 900
TAP_WELL = 1300
RING_GAP = 900
STRAP = 2000

# spacing of units, rows and columns
UNIT_GAP = 500
ROW_GAP = 600
KIND_GAP = 2200
BURIED_GAP = 2200
COLUMN = 600
COLUMN_SPACE = 400
