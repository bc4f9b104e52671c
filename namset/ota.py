import math
from dataclasses import dataclass

import numpy as np

from .tables import solve

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# sized by the solver, with the devices of each role
ROLES = {
    "pair": ("M1", "M2"),
    "tail": ("M3",),
    "sink": ("M4", "M5"),
    "cascode_n": ("M6", "M7"),
    "mirror_p": ("M8", "M9"),
    "cascode_p": ("M10", "M11"),
}
SIZED = tuple(name for names in ROLES.values() for name in names)

# bias network and booster, kept as drawn
KEPT = tuple(f"M{number}" for number in range(12, 24))
DEVICES = SIZED + KEPT

MODELS = {name: PMOS for name in ("M1", "M2", "M3", "M8", "M9", "M10", "M11", "M12", "M13", "M14",
                                  "M19", "M21", "M22")}
MODELS.update({name: NMOS for name in DEVICES if name not in MODELS})

# where each device's drain noise current lands, relative to the output current:
# the pair, sinks and mirror fully, the cascodes through their source degeneration
# and the booster through the conductance at fb; the tail and every bias line move
# fa and fb together and cancel in the mirror
SIGNAL_PATH = ("M1", "M2", "M4", "M5", "M8", "M9")
BOOSTER = ("M13", "M14", "M15", "M16")

# fixed-point loop of the fold nodes
FOLD_ITERATIONS = 30
FOLD_TOLERANCE = 1e-6

# bias at which the gm/ID of a role is looked up before the real one is known
NOMINAL = {
    "pair": {"vds": 1.8, "vsb": 1.3},
    "cascode_n": {"vds": 0.7, "vsb": 0.18},
    "mirror_p": {"vds": 0.35, "vsb": 0.0},
    "cascode_p": {"vds": 1.9, "vsb": 0.35},
}


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    w: float
    l: float
    ng: int

    @property
    def model(self):
        return MODELS[self.name]


def fingers(width, finger_width, even=False):
    count = max(1, round(width / finger_width))
    if even:
        count = max(2, 2 * round(width / (2 * finger_width)))
    return count


def quantise(name, width, length, finger_width, even=False):
    count = fingers(width, finger_width, even)
    return Mos(name, round(width / count, 2) * count, length, count)


def drawing_fault(drawn):
    """What keeps the model from standing for a drawn OTA, or an empty string."""
    faults = []
    missing = [name for name in DEVICES if name not in drawn]
    if missing:
        faults.append(f"lacks {', '.join(missing)}")
    extra = [name for name in drawn if name not in DEVICES]
    if extra:
        faults.append(f"holds {', '.join(extra)}, which the OTA model does not have")
    return "; ".join(faults)


# table access

class CornerTables:
    """The NMOS and PMOS tables of one process corner and temperature."""

    def __init__(self, nmos, pmos):
        self.tables = {NMOS: nmos, PMOS: pmos}

    def of(self, mos_or_model):
        model = mos_or_model if isinstance(mos_or_model, str) else mos_or_model.model
        return self.tables[model]


def current(table, mos, vgs, vds, vsb):
    return mos.w * table.lookup("id", mos.l, vgs, vds, vsb)


def gate_voltage(table, mos, target, vds=None, vsb=0.0):
    """VGS at which the device carries target; vds None makes it a diode."""
    grid = table.axes[1]
    grid = grid[grid >= 0.05].tolist()

    def excess(vgs):
        return mos.w * table.lookup("id", mos.l, vgs, vgs if vds is None else vds, vsb) - target

    # the current rises with VGS, so the first grid point at or above the target is found by bisection
    low, high = 0, len(grid) - 1
    low_value, high_value = excess(grid[low]), excess(grid[high])
    if low_value >= 0 or high_value < 0:
        raise SizingError(f"{mos.name} ({mos.w:g}/{mos.l:g} um) cannot carry {target * 1e6:.3g} uA "
                          f"at VDS = {'VGS' if vds is None else f'{vds:.3f} V'} in {table.path.name}")
    while high - low > 1:
        middle = (low + high) // 2
        value = excess(grid[middle])
        if value >= 0:
            high, high_value = middle, value
        else:
            low, low_value = middle, value
    return solve(excess, grid[low], grid[high], tolerance=1e-9, low_value=low_value, high_value=high_value)


@dataclass
class Device:
    """A device at its operating point; small-signal values are for the whole width."""
    mos: Mos
    vgs: float
    vds: float
    vsb: float
    values: dict

    def __getattr__(self, name):
        values = self.__dict__.get("values")
        if values is not None and name in values:
            return values[name]
        raise AttributeError(name)


def device(mos, vgs, vds, vsb, point):
    values = {name: (value if name in ("vth", "vdsat") else value * mos.w) for name, value in point.items()}
    return Device(mos, vgs, vds, vsb, values)


def biases(wanted):
    """Devices from {name: (table, mos, vgs, vds, vsb)}, one table lookup for all devices of a table."""
    for name, (table, mos, vgs, vds, vsb) in wanted.items():
        if vds < 0.05:
            raise SizingError(f"{mos.name} has VDS = {vds * 1e3:.0f} mV, below the tables' 50 mV")
    found = {}
    for table in {id(entry[0]): entry[0] for entry in wanted.values()}.values():
        names = [name for name, entry in wanted.items() if entry[0] is table]
        columns = list(zip(*(wanted[name][1:] for name in names)))
        lengths = [mos.l for mos in columns[0]]
        values = table.points(lengths, columns[1], columns[2], columns[3])
        for index, name in enumerate(names):
            mos, vgs, vds, vsb = (column[index] for column in columns)
            found[name] = device(mos, vgs, vds, vsb, {quantity: float(array[index]) for quantity, array in values.items()})
    return {name: found[name] for name in wanted}


# operating point

@dataclass
class OperatingPoint:
    vout: float
    nodes: dict
    devices: dict
    booster_gain: float
    notes: list

    def __getitem__(self, name):
        return self.devices[name]


def operating_point(sizes, tables, vdd, vcm, vout, ibias):
    """Node voltages and every device's bias with the output held at vout."""
    mos = sizes
    n, p = tables.of(NMOS), tables.of(PMOS)

    # references
    vgs17 = gate_voltage(n, mos["M17"], ibias)
    vsg19 = 0.9
    for _ in range(3):
        i18 = current(n, mos["M18"], vgs17, vdd - vsg19, 0.0)
        vsg19 = gate_voltage(p, mos["M19"], i18)
    vbp = vdd - vsg19

    vbnc = 0.7
    for _ in range(3):
        i22 = current(p, mos["M22"], vsg19, vdd - vbnc, 0.0)
        vbnc = gate_voltage(n, mos["M23"], i22)

    vbpc = vdd - 1.0
    for _ in range(3):
        i20 = current(n, mos["M20"], vgs17, vbpc, 0.0)
        vbpc = vdd - gate_voltage(p, mos["M21"], i20)

    # fold nodes: M6 holds fa at vbnc less its VGS, and the booster holds fb at fa
    tail, fa, na, pa = vcm + 1.1, 0.15, vdd - 0.9, vbpc + 1.0
    for _ in range(FOLD_ITERATIONS):
        previous = (tail, fa)
        fold = max(fa, 0.05)
        itail = current(p, mos["M3"], vsg19, vdd - tail, 0.0)
        vsg1 = gate_voltage(p, mos["M2"], itail / 2, vds=tail - fold, vsb=vdd - tail)
        tail = vcm + vsg1
        i4 = current(n, mos["M4"], vgs17, fold, 0.0)
        icascode_a = i4 - itail / 2
        if icascode_a <= 0:
            raise SizingError(f"the sink M4 carries {i4 * 1e6:.1f} uA, less than half the tail's {itail * 1e6:.1f} uA")
        vgs6 = gate_voltage(n, mos["M6"], icascode_a, vds=max(na - fold, 0.05), vsb=fold)
        fa = vbnc - vgs6
        vsg10 = gate_voltage(p, mos["M10"], icascode_a, vds=max(pa - na, 0.05), vsb=vdd - pa)
        pa = vbpc + vsg10
        vsg8 = gate_voltage(p, mos["M8"], icascode_a, vds=max(vdd - pa, 0.05))
        na = vdd - vsg8
        if max(abs(tail - previous[0]), abs(fa - previous[1])) < FOLD_TOLERANCE:
            break
    else:
        raise SizingError(f"the fold node fa does not settle in {FOLD_ITERATIONS} steps")
    if fa < 0.05:
        raise SizingError(f"the cascode M6 leaves the sink M4 {fa * 1e3:.0f} mV")
    fb = fa

    # output side
    i5 = current(n, mos["M5"], vgs17, fb, 0.0)
    icascode_b = i5 - itail / 2
    if icascode_b <= 0:
        raise SizingError(f"the sink M5 carries {i5 * 1e6:.1f} uA, less than half the tail's {itail * 1e6:.1f} uA")
    if vout - fb < 0.05:
        raise SizingError(f"vout = {vout:g} V leaves the boosted cascode M7 {(vout - fb) * 1e3:.0f} mV")
    vgs7 = gate_voltage(n, mos["M7"], icascode_b, vds=vout - fb, vsb=fb)
    vboost = fb + vgs7
    pb = vbpc + 1.0
    for _ in range(4):
        i9 = current(p, mos["M9"], vsg8, max(vdd - pb, 0.05), 0.0)
        if vdd - pb <= 0.05 or pb - vout <= 0.05:
            break
        vsg11 = gate_voltage(p, mos["M11"], i9, vds=pb - vout, vsb=vdd - pb)
        pb = vbpc + vsg11
    if vdd - pb < 0.05 or pb - vout < 0.05:
        raise SizingError(f"vout = {vout:g} V leaves the PMOS cascode M11 or the mirror M9 below 50 mV")

    # booster; its input wells sit at vdd, which can put VSB beyond the tables
    notes = []
    body_limit = p.axes[3][-1]
    i12 = current(p, mos["M12"], vsg19, vsg19, 0.0)
    vgs15 = gate_voltage(n, mos["M15"], i12 / 2)
    btail = fb + 1.2
    for _ in range(3):
        vsg13 = gate_voltage(p, mos["M13"], i12 / 2, vds=max(btail - vboost, 0.05), vsb=min(vdd - btail, body_limit))
        btail = fb + vsg13
    vsg14 = vsg13
    booster_body = min(vdd - btail, body_limit)
    if vdd - btail > body_limit:
        notes.append(f"M13 and M14 taken at VSB = {body_limit:g} V, not {vdd - btail:.2f} V")

    nodes = {"vdd": vdd, "vbp": vbp, "vbnc": vbnc, "vbpc": vbpc, "ibias": vgs17, "fb": fb,
             "fa": fa, "tail": tail, "na": na, "pa": pa, "pb": pb, "vout": vout, "vboost": vboost,
             "btail": btail, "bd": vgs15}
    devices = biases({
        "M1": (p, mos["M1"], vsg1, tail - fa, vdd - tail),
        "M2": (p, mos["M2"], vsg1, tail - fb, vdd - tail),
        "M3": (p, mos["M3"], vsg19, vdd - tail, 0.0),
        "M4": (n, mos["M4"], vgs17, fa, 0.0),
        "M5": (n, mos["M5"], vgs17, fb, 0.0),
        "M6": (n, mos["M6"], vgs6, na - fa, fa),
        "M7": (n, mos["M7"], vgs7, vout - fb, fb),
        "M8": (p, mos["M8"], vsg8, vdd - pa, 0.0),
        "M9": (p, mos["M9"], vsg8, vdd - pb, 0.0),
        "M10": (p, mos["M10"], vsg10, pa - na, vdd - pa),
        "M11": (p, mos["M11"], pb - vbpc, pb - vout, vdd - pb),
        "M12": (p, mos["M12"], vsg19, vdd - btail, 0.0),
        "M13": (p, mos["M13"], vsg13, max(btail - vboost, 0.05), booster_body),
        "M14": (p, mos["M14"], vsg14, max(btail - vgs15, 0.05), booster_body),
        "M15": (n, mos["M15"], vgs15, vgs15, 0.0),
        "M16": (n, mos["M16"], vgs15, vboost, 0.0),
        "M17": (n, mos["M17"], vgs17, vgs17, 0.0),
        "M18": (n, mos["M18"], vgs17, vbp, 0.0),
        "M19": (p, mos["M19"], vsg19, vsg19, 0.0),
        "M20": (n, mos["M20"], vgs17, vbpc, 0.0),
        "M21": (p, mos["M21"], vdd - vbpc, vdd - vbpc, 0.0),
        "M22": (p, mos["M22"], vsg19, vdd - vbnc, 0.0),
        "M23": (n, mos["M23"], vbnc, vbnc, 0.0),
    })
    m13, m16 = devices["M13"], devices["M16"]
    booster_gain = m13.gm / (m13.gds + m16.gds)
    return OperatingPoint(vout, nodes, devices, booster_gain, notes)


# small-signal figures

def output_resistance(op):
    """Looking down through the boosted cascode and up through the PMOS cascode."""
    m2, m5, m7, m9, m11 = (op[name] for name in ("M2", "M5", "M7", "M9", "M11"))
    r_fb = 1 / (m5.gds + m2.gds)
    r7 = 1 / m7.gds
    down = r7 + r_fb + (m7.gm * (1 + op.booster_gain) + m7.gmb) * r7 * r_fb
    r9, r11 = 1 / m9.gds, 1 / m11.gds
    up = r11 + r9 + (m11.gm + m11.gmb) * r11 * r9
    return down, up


def dc_gain(op):
    down, up = output_resistance(op)
    return op["M1"].gm * down * up / (down + up)


def dc_gain_db(op):
    return 20 * math.log10(dc_gain(op))


def noise_weights(op):
    """Share of each device's drain noise current that reaches the output, as a power ratio."""
    m2, m4, m5, m6, m7, m8, m9, m11, m13 = (op[name] for name in ("M2", "M4", "M5", "M6", "M7", "M8", "M9", "M11", "M13"))
    g_fb = m5.gds + m2.gds
    g_fa = m4.gds + op["M1"].gds
    weights = {name: 0.0 for name in op.devices}
    for name in SIGNAL_PATH:
        weights[name] = 1.0
    weights["M7"] = (1 / (1 + (m7.gm * (1 + op.booster_gain) + m7.gmb) / g_fb)) ** 2
    weights["M6"] = (1 / (1 + (m6.gm + m6.gmb) / g_fa)) ** 2
    weights["M11"] = (1 / (1 + (m11.gm + m11.gmb) / m9.gds)) ** 2
    weights["M10"] = (1 / (1 + (op["M10"].gm + op["M10"].gmb) / m8.gds)) ** 2
    # the booster's input noise sits between fa and fb, and fb drives it through g_fb into M7
    for name in BOOSTER:
        weights[name] = (g_fb / m13.gm) ** 2
    return weights


def input_noise_density(op):
    """Differential input-referred thermal density (V^2/Hz) and flicker density at 1 Hz."""
    weights = noise_weights(op)
    gm = op["M1"].gm
    thermal = sum(weights[name] * device.sid for name, device in op.devices.items()) / gm ** 2
    flicker = sum(weights[name] * device.sfl for name, device in op.devices.items()) / gm ** 2
    parts = {name: weights[name] * (device.sid) / gm ** 2 for name, device in op.devices.items() if weights[name] > 0}
    return thermal, flicker, parts


def supply_current(op):
    names = ("M3", "M8", "M9", "M12", "M19", "M21", "M22")
    return sum(op[name].id for name in names)


def poles(op):
    """Non-dominant poles (Hz): folding node, PMOS cascode source and the mirror node."""
    d = op.devices
    c_fold = d["M2"].cdd + d["M5"].cdd + d["M7"].cgs + d["M13"].cgg
    c_source = d["M9"].cdd + d["M11"].cgs
    c_mirror = d["M8"].cgg + d["M9"].cgg + d["M10"].cdd + d["M6"].cdd
    return {
        "fold": d["M7"].gm / (2 * math.pi * c_fold),
        "cascode_p": (d["M11"].gm + d["M11"].gmb) / (2 * math.pi * c_source),
        "mirror": d["M8"].gm / (2 * math.pi * c_mirror),
    }


def phase_margin(crossover, pole):
    """Degrees; the mirror pole comes with a zero at twice its frequency."""
    lag = math.atan(crossover / pole["fold"]) + math.atan(crossover / pole["cascode_p"])
    lag += math.atan(crossover / pole["mirror"]) - math.atan(crossover / (2 * pole["mirror"]))
    return 90 - math.degrees(lag)


def output_capacitance(op):
    return op["M7"].cdd + op["M11"].cdd


def booster_capacitance(op):
    """vboost: the gate of M7 and the drains of M13 and M16."""
    return op["M7"].cgg + op["M13"].cdd + op["M16"].cdd


def booster_crossover(op):
    """Unity-gain frequency (Hz) of the booster, gm13 over the capacitance on vboost."""
    return op["M13"].gm / (2 * math.pi * booster_capacitance(op))


# sizing by gm/ID

def density_at(table, gm_id, length, nominal):
    point = table.gmid(gm_id, length, nominal["vds"], nominal["vsb"])
    return point["id"]


def design_point(spec, tables, kept, vdd, cascode_density=None):
    """Current densities (A/um): the tail and sinks from their bias diodes, the cascodes and
    the mirror from their gm/ID. Away from the sizing corner, cascode_density is the density
    at which M6 was sized, which with vbnc sets the sink drain."""
    n, p = tables.of(NMOS), tables.of(PMOS)
    ota = spec.ota
    vgs17 = gate_voltage(n, kept["M17"], spec.ibias)
    vsg19 = gate_voltage(p, kept["M19"], current(n, kept["M18"], vgs17, vdd - 0.9, 0.0))
    design = {"vdd": vdd,
              "tail": current(p, Mos("M3", 1.0, ota["tail"].l, 1), vsg19, vdd - spec.vcm - 1.1, 0.0)}
    for role, table in (("cascode_n", n), ("mirror_p", p), ("cascode_p", p)):
        design[role] = density_at(table, ota[role].gm_id, ota[role].l, NOMINAL[role])
    density = design["cascode_n"] if cascode_density is None else cascode_density
    design["fb"] = sink_drain(spec.ibias, tables, kept, vdd, ota["cascode_n"].l, density)
    design["sink"] = current(n, Mos("M5", 1.0, ota["sink"].l, 1), vgs17, design["fb"], 0.0)
    return design


def pair_density(spec, tables, gm_id):
    return density_at(tables.of(PMOS), gm_id, spec.ota["pair"].l, NOMINAL["pair"])


def size_ota(spec, design, tail_current, pair_width, kept):
    """Sizes of the folded cascode for a tail current (A) at the sizing corner, with ibias fixed."""
    fw = spec.finger_width
    ota = spec.ota
    sizes = dict(kept)
    for name in ROLES["pair"]:
        sizes[name] = quantise(name, pair_width, ota["pair"].l, fw, even=True)
    sizes["M3"] = quantise("M3", tail_current / design["tail"], ota["tail"].l, fw / 2)
    sink_width = (0.5 + spec.cascode_ratio) * tail_current / design["sink"]
    for name in ROLES["sink"]:
        sizes[name] = quantise(name, sink_width, ota["sink"].l, fw)
    branch = spec.cascode_ratio * tail_current
    for role in ("cascode_n", "mirror_p", "cascode_p"):
        for name in ROLES[role]:
            sizes[name] = quantise(name, branch / design[role], ota[role].l, fw)
    return sizes


def sink_drain(ibias, tables, kept, vdd, cascode_length, cascode_density):
    """Drain voltage of the sinks: fa, vbnc less the VGS of M6 at its current density,
    at which the booster holds fb too."""
    n, p = tables.of(NMOS), tables.of(PMOS)
    vgs17 = gate_voltage(n, kept["M17"], ibias)
    vsg19 = gate_voltage(p, kept["M19"], current(n, kept["M18"], vgs17, vdd - 0.9, 0.0))
    vbnc = 0.7
    for _ in range(3):
        vbnc = gate_voltage(n, kept["M23"], current(p, kept["M22"], vsg19, vdd - vbnc, 0.0))
    unit = Mos("M6", 1.0, cascode_length, 1)
    fa = 0.15
    for _ in range(3):
        fa = vbnc - gate_voltage(n, unit, cascode_density, vds=vdd - 0.9 - fa, vsb=max(fa, 0.0))
    if fa < 0.05:
        raise SizingError(f"the cascode M6 leaves the sinks {fa * 1e3:.0f} mV at the design point")
    return fa


# noise with its spectrum

# groups of the noise bench
NOISE_GROUPS = {name: role for role, names in ROLES.items() for name in names}
NOISE_GROUPS.update({name: "booster" for name in ("M12", *BOOSTER)})
NOISE_GROUPS.update({f"M{number}": "bias" for number in range(17, 24)})


def fold_paths(op, s):
    """Transfer of a current entering fa and fb to the output current, against s (rad/s):
    fb reaches vout through M7 and the fold pole, fa through M6, the mirror and the PMOS cascode."""
    d = op.devices
    pole = poles(op)
    c_fa = d["M1"].cdd + d["M4"].cdd + d["M6"].cgs + d["M14"].cgg
    fa = (d["M6"].gm + d["M6"].gmb) / c_fa
    through_fb = 1 / (1 + s / (2 * math.pi * pole["fold"]))
    through_fa = 1 / ((1 + s / fa) * (1 + s / (2 * math.pi * pole["mirror"]))
                      * (1 + s / (2 * math.pi * pole["cascode_p"])))
    return through_fa, through_fb, c_fa


def noise_transfers(op, s):
    """Each device's drain noise current to the OTA's output current, and the signal's own
    transfer (the pair's gm times it gives the output current), against s (rad/s)."""
    d = op.devices
    pole = poles(op)
    through_fa, through_fb, c_fa = fold_paths(op, s)
    mirror = 1 / (1 + s / (2 * math.pi * pole["mirror"]))
    upper = 1 / (1 + s / (2 * math.pi * pole["cascode_p"]))
    c_fb = d["M2"].cdd + d["M5"].cdd + d["M7"].cgs + d["M13"].cgg
    c_pa = d["M8"].cdd + d["M10"].cgs
    c_pb = d["M9"].cdd + d["M11"].cgs
    g_fa = d["M4"].gds + d["M1"].gds
    g_fb = d["M5"].gds + d["M2"].gds
    zero = np.zeros_like(s)
    transfer = {name: zero for name in op.devices}

    # the pair and the sinks
    signal = 0.5 * (through_fa + through_fb)
    transfer["M1"] = transfer["M2"] = signal
    transfer["M4"], transfer["M5"] = through_fa, through_fb
    transfer["M3"] = 0.5 * (through_fb - through_fa)

    # cascodes, degenerated by the node below each
    booster = booster_crossover(op) * 2 * math.pi
    boost = op.booster_gain / (1 + s * op.booster_gain / booster)
    y_fa, y_fb = g_fa + s * c_fa, g_fb + s * c_fb
    y_pa, y_pb = d["M8"].gds + s * c_pa, d["M9"].gds + s * c_pb
    transfer["M6"] = y_fa / (y_fa + d["M6"].gm + d["M6"].gmb) * mirror * upper
    transfer["M7"] = y_fb / (y_fb + d["M7"].gm * (1 + boost) + d["M7"].gmb)
    transfer["M10"] = y_pa / (y_pa + d["M10"].gm + d["M10"].gmb) * mirror * upper
    transfer["M11"] = y_pb / (y_pb + d["M11"].gm + d["M11"].gmb)
    transfer["M8"] = mirror * upper
    transfer["M9"] = upper

    # the booster moves fb against fa within its own loop, and fb's current passes M7
    for name in BOOSTER:
        transfer[name] = y_fb / d["M13"].gm / (1 + s / booster)

    # the bias lines: ibias gates the sinks and feeds vbp through M18, and vbp gates the tail;
    # a common current into both fold nodes reaches the output only where their paths differ
    c_ibias = sum(d[name].cgg for name in ("M4", "M5", "M17", "M18", "M20"))
    c_vbp = sum(d[name].cgg for name in ("M3", "M12", "M19", "M22"))
    to_vbp = 1 / (d["M19"].gm + s * c_vbp)
    common = through_fb - through_fa
    per_vbp = 0.5 * d["M3"].gm * to_vbp * common
    per_ibias = (d["M18"].gm * to_vbp * 0.5 * d["M3"].gm * common
                 - d["M5"].gm * through_fb + d["M4"].gm * through_fa) / (d["M17"].gm + s * c_ibias)
    transfer["M17"] = per_ibias
    transfer["M18"] = transfer["M19"] = per_vbp
    return transfer, signal


def noise_currents(op, frequency):
    """Each device's drain noise current density (A^2/Hz), thermal and flicker, at frequency (Hz)."""
    return {name: device.sid + device.sfl / frequency for name, device in op.devices.items()}


def input_noise_spectrum(op, frequency):
    """Input-referred density (V^2/Hz) of the open-loop OTA at frequency (Hz), and each device's part."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    transfer, signal = noise_transfers(op, 2j * math.pi * frequency)
    gain = np.abs(op["M1"].gm * signal) ** 2
    parts = {name: density * np.abs(transfer[name]) ** 2 / gain
             for name, density in noise_currents(op, frequency).items()}
    return sum(parts.values()), parts
