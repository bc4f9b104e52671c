import bisect
import math
import numbers
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ota as O
from .kit import Kit
from .schematic import CAP_SYMBOL, MOS_SYMBOLS, SchematicError, planned_edits, read_caps, read_sizes, write_sizes
from .spec import SpecError
from .tables import TableError, Tables

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# sizing search
GM_ID_STEP = 0.5
TAIL_BISECTIONS = 24
FULL_ATTEMPTS = 8
TAIL_STEP = 1.01
CORRECTION_TOLERANCE = 0.01
CORRECTIONS = ("noise", "settling time", "current")

# binding rows of the limits file, and the least booster crossover over the loop crossover
LIMIT_ROWS = {"gain": "ota_gain", "phase_margin": "phase_margin"}
BOOSTER_RATIO = 3.0
STAGE_SYMBOLS = (*MOS_SYMBOLS, CAP_SYMBOL)

# the clock on the gate of each switch; Minvp and Minvn form the inverter that makes p2b and pass no signal
PHASES = {"Msum": "p1e", "Mins": "p1", "Minf": "p1", "Mdac": "p2", "Mfb": "p2", "Mrst": "p2b"}
LOOP_SWITCHES = ("Mfb", "Mdac")

# frequency points per decade of the switch noise integral, and of the OTA's devices
NOISE_POINTS = 200
DEVICE_NOISE_POINTS = 40

# crossover search: the first fall through 1 within a factor of CROSSOVER_RANGE of the single-pole figure
CROSSOVER_RANGE = 1e3
CROSSOVER_STEP = 1.05
CROSSOVER_BISECTIONS = 40


# stage equations

def summing_node(cs, cf, cgg, parasitic, coupling=0.0):
    """Every capacitance on sum."""
    return cs + cf + coupling + cgg + parasitic


def feedback_factor(cs, cf, cgg, parasitic, coupling=0.0):
    return (cf + coupling) / summing_node(cs, cf, cgg, parasitic, coupling)


def effective_load(load, output, cf, beta):
    """The load, the OTA's own output capacitance and Cf in series with the rest of sum."""
    return load + output + cf * (1 - beta)


def time_constant(load_effective, beta, gm):
    return load_effective / (beta * gm)


def sampled_noise(temperature, c_node, cs, cf):
    """Charge frozen on sum at the end of p1, referred to the input (V rms)."""
    return math.sqrt(BOLTZMANN * (temperature + CELSIUS) * c_node) / (cs + cf)


def amplifier_noise(thermal, flicker, beta, crossover, band):
    """Output noise (V rms) of the closed loop in p2 for an input-referred density
    thermal (V^2/Hz) plus flicker/f, with a single pole at the closed-loop bandwidth crossover."""
    low, high = band
    white = thermal / beta ** 2 * crossover * (math.atan(high / crossover) - math.atan(low / crossover))
    pink = flicker / beta ** 2 * 0.5 * math.log(high ** 2 * (1 + (low / crossover) ** 2)
                                                 / (low ** 2 * (1 + (high / crossover) ** 2)))
    return math.sqrt(white + pink)


def device_noise(op, c_load, cs, cf, c_rest, coupling, band):
    """Output noise power (V^2) of each OTA device in p2, with ideal switches: its thermal and flicker
    current through its own node to the OTA's output, then through the closed loop, whose output
    impedance is (the capacitance around sum) / (s times the series of the load and sum's capacitors
    plus gm Cf times the OTA's own response)."""
    low, high = band
    frequency = np.logspace(math.log10(low), math.log10(high),
                            int(DEVICE_NOISE_POINTS * math.log10(high / low)) + 1)
    s = 2j * math.pi * frequency
    transfer, signal = O.noise_transfers(op, s)
    feedback, rest = cf + coupling, cs + c_rest
    series = c_load * (feedback + rest) + feedback * rest
    impedance = np.abs((feedback + rest) / (s * series + op["M1"].gm * feedback * signal)) ** 2
    powers = {}
    for name, density in O.noise_currents(op, frequency).items():
        spectrum = density * np.abs(transfer[name]) ** 2 * impedance
        powers[name] = float(np.trapezoid(spectrum * frequency, np.log(frequency)))
    return powers


def noise_groups(powers):
    """Device powers summed by the noise bench's groups."""
    groups = {}
    for name, power in powers.items():
        group = O.NOISE_GROUPS[name]
        groups[group] = groups.get(group, 0.0) + power
    return groups


def start_of_amplification(vin, vdac, vcm, cs, cf, c_sum, c_out):
    """sum and vout just after p2 starts, before the OTA moves: vout (at vcm from its reset)
    shares charge with the bottom plate of Cf (at vin), and Cs steps from vin to vdac.
    c_sum is the rest of the summing node (gate and parasitic), c_out the load and OTA output."""
    # node sum: cs (s - vdac) + cf (s - o) + c_sum s = (cs + cf) (vcm - vin) + c_sum vcm
    # node vout: c_out o + cf (o - s) = c_out vcm + cf (vin - vcm)
    a, b, d = cs + cf + c_sum, -cf, c_out + cf
    first = (cs + cf) * (vcm - vin) + cs * vdac + c_sum * vcm
    second = c_out * vcm + cf * (vin - vcm)
    determinant = a * d - b * b
    return (first * d - b * second) / determinant, (a * second - b * first) / determinant


def settled_output(vin, vdac, cs, cf):
    return (1 + cs / cf) * vin - cs / cf * vdac


def settling(step, slew_rate, tau, error):
    """Slewing then linear settling of a single-pole loop: the OTA slews until the remaining
    step is slew_rate * tau, where the linear response would ask no faster edge."""
    step = abs(step)
    if step <= error:
        return 0.0, 0.0
    linear_start = slew_rate * tau
    if step > linear_start:
        slewing = step / slew_rate - tau
        linear = tau * math.log(linear_start / error)
    else:
        slewing = 0.0
        linear = tau * math.log(step / error)
    return slewing, linear


def worst(values, sense):
    """Key of the worst entry: sense 'max' picks the largest value, 'min' the least."""
    if not values:
        raise ValueError("no values to pick the worst of")
    pick = max if sense == "max" else min
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    return pick(values, key=lambda key: values[key])


def mim_unit(side, area, fringe):
    """cap_cmim of a square side (um): the kit's area and perimeter terms."""
    return area * side ** 2 + fringe * 4 * side


def output_levels(spec):
    """vout at the ends and the middle of the output range, where every device is biased."""
    return (spec.output_low, (spec.output_low + spec.output_high) / 2, spec.output_high)


def booster_figure(crossovers, loop_crossover):
    """(level, crossover, ratio) at the output level where the booster is slowest against the loop."""
    ratios = {level: value / loop_crossover for level, value in crossovers.items()}
    level = worst(ratios, "min")
    return level, crossovers[level], ratios[level]


def residue_steps(spec):
    """(segment, direction, vin, vdac) at both ends of the output range in each DAC segment."""
    cases = []
    ratio = spec.gain - 1
    for level in spec.dac_levels:
        for name, target in (("down", spec.output_low), ("up", spec.output_high)):
            vin = (target + ratio * level) / spec.gain
            cases.append((level, name, vin))
    return cases


# switches

def passed_voltages(spec):
    """The voltages that each switch passes: vcm, Vin* of every residue step, the DAC levels and the
    output range."""
    vin = tuple(sorted({round(vin, 9) for _, _, vin in residue_steps(spec)}))
    middle = (spec.output_low + spec.output_high) / 2
    return {"Msum": (spec.vcm,), "Mins": vin, "Minf": vin, "Mdac": tuple(spec.dac_levels),
            "Mfb": (spec.output_low, middle, spec.output_high), "Mrst": (spec.vcm,)}


def channel_resistance(table, length, vgs, vsb):
    """Ohm um of an NMOS channel at VDS = 0. The tables start at 50 mV across the channel, and gds
    falls linearly with VDS in the triode region, so their first two points are carried back to zero."""
    near_vds, far_vds = table.axes[2][:2]
    near, far = (float(table.lookup("gds", length, vgs, vds, vsb)) for vds in (near_vds, far_vds))
    conductance = near + (near - far) * near_vds / (far_vds - near_vds)
    return 1 / conductance if conductance > 0 else math.inf


def switch_resistance(table, name, switch, vdd, voltage):
    """On-resistance (Ohm) of an NMOS switch with vdd on its gate and its body on vss, passing voltage."""
    try:
        value = channel_resistance(table, switch.l, vdd - voltage, voltage) / switch.w
    except TableError as error:
        raise O.SizingError(f"switch {name} ({switch.w:g}/{switch.l:g} um) passing {voltage:g} V with "
                            f"{vdd:g} V on its gate: {error}") from None
    if not math.isfinite(value):
        raise O.SizingError(f"switch {name} ({switch.w:g}/{switch.l:g} um) does not conduct when it passes "
                            f"{voltage:g} V with {vdd:g} V on its gate")
    return value


def largest_resistance(table, name, switch, vdd, voltages):
    """The largest on-resistance over the voltages that a switch passes, and the voltage where it is."""
    return max((switch_resistance(table, name, switch, vdd, voltage), voltage) for voltage in voltages)


def ota_response(poles):
    """The OTA's transconductance over its low-frequency value, as numerator and denominator in s:
    the folding node and PMOS cascode poles, and the mirror pole with its zero at twice its frequency."""
    omega = {name: 2 * math.pi * value for name, value in poles.items()}
    denominator = (1.0,)
    for name in ("fold", "cascode_p", "mirror"):
        denominator = np.polynomial.polynomial.polymul(denominator, (1.0, 1 / omega[name]))
    return np.array((1.0, 1 / (2 * omega["mirror"]))), denominator


class AmplificationLoop:
    """The stage in p2 with the OTA as a transconductor gm into vout: c_load on vout, Cf from vout
    through the feedback switch to sum, Cs from sum through the DAC switch to vdac, c_rest from sum
    to ground and the coupling from sum to vout. The loop gain is gm N(s) / (s D(s)) times the OTA's
    own response, ota (numerator, denominator in s), flat unless given."""

    def __init__(self, gm, c_load, cs, cf, c_rest, coupling, r_feedback=0.0, r_dac=0.0, ota=None):
        self.gm = gm
        self.cs, self.cf, self.c_rest, self.coupling = cs, cf, c_rest, coupling
        self.r_feedback, self.r_dac = r_feedback, r_dac
        self.ota = ota or (np.array((1.0,)), np.array((1.0,)))
        feedback = cf + coupling
        rest = cs + c_rest
        # polynomials in s, lowest power first
        self.numerator = np.polynomial.polynomial.polymul((1.0, r_dac * cs), (feedback, coupling * cf * r_feedback))
        self.denominator = np.array((
            c_load * (feedback + rest) + feedback * rest,
            r_feedback * cf * (c_load * (coupling + rest) + coupling * rest)
            + r_dac * cs * (c_load * (feedback + c_rest) + feedback * c_rest),
            r_feedback * r_dac * cf * cs * (c_load * (coupling + c_rest) + coupling * c_rest)))
        self.closed = self.with_ota(np.concatenate(([0.0], self.denominator)), gm * self.numerator)

    def with_ota(self, rest, transconductance):
        """rest + transconductance with gm carrying the OTA's response, over the OTA's denominator."""
        zeros, poles = self.ota
        return np.polynomial.polynomial.polyadd(np.polynomial.polynomial.polymul(rest, poles),
                                                np.polynomial.polynomial.polymul(transconductance, zeros))

    def tau(self):
        """Time constant of the slowest closed-loop pole, of the envelope for a complex pair."""
        roots = np.polynomial.polynomial.polyroots(np.trim_zeros(self.closed, "b"))
        slowest = max(root.real for root in roots)
        if not slowest < 0:
            raise O.SizingError(f"the amplification loop has a pole at {slowest:g} 1/s, not in the left half-plane")
        return -1 / slowest

    def gain(self, frequency):
        """Loop gain at frequency (Hz), the OTA's response included."""
        s = 2j * math.pi * frequency
        zeros, poles = self.ota
        value = self.gm * np.polynomial.polynomial.polyval(s, self.numerator) * np.polynomial.polynomial.polyval(s, zeros)
        return value / (s * np.polynomial.polynomial.polyval(s, self.denominator)
                        * np.polynomial.polynomial.polyval(s, poles))

    def crossover(self):
        """The lowest frequency (Hz) where the loop gain falls to 1."""
        single = self.gm * self.numerator[0] / (2 * math.pi * self.denominator[0])
        if not single > 0:
            raise O.SizingError(f"the amplification loop has no gain, gm {self.gm:g} S")
        low = single / CROSSOVER_RANGE
        if not abs(self.gain(low)) > 1:
            raise O.SizingError(f"the amplification loop's gain is below 1 at {low:g} Hz")
        high = low
        while abs(self.gain(high)) > 1:
            high *= CROSSOVER_STEP
            if high > single * CROSSOVER_RANGE:
                raise O.SizingError(f"the amplification loop's gain stays above 1 up to {high:g} Hz")
        low = high / CROSSOVER_STEP
        for _ in range(CROSSOVER_BISECTIONS):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def lag(self, frequency):
        """Phase (deg) that the switches take from the loop at frequency; a lead is negative."""
        s = 2j * math.pi * frequency
        value = np.polynomial.polynomial.polyval(s, self.numerator) / self.numerator[0]
        value /= np.polynomial.polynomial.polyval(s, self.denominator) / self.denominator[0]
        return -math.degrees(np.angle(value))

    def pole(self):
        """The switches' pole (Hz) when there is one switch: the resistance with the capacitance
        that it charges while the OTA's output is a current source."""
        if self.denominator[2] != 0 or self.denominator[1] == 0:
            raise ValueError("the pole is given for one switch at a time")
        return self.denominator[0] / (2 * math.pi * self.denominator[1])

    def noise(self, temperature, band):
        """Output noise power (V^2) of the 4kTR of each switch over band, through the closed loop."""
        low, high = band
        frequency = np.logspace(math.log10(low), math.log10(high),
                                int(NOISE_POINTS * math.log10(high / low)) + 1)
        s = 2j * math.pi * frequency
        closed = np.polynomial.polynomial.polyval(s, self.closed)
        gm, cs, cf, c_rest, coupling = self.gm, self.cs, self.cf, self.c_rest, self.coupling
        # the source in series with each switch, to vout
        feedback = cf * self.with_ota((0.0, c_rest + cs, c_rest * cs * self.r_dac), (gm, gm * self.r_dac * cs))
        dac = cs * self.with_ota((0.0, coupling + cf, coupling * cf * self.r_feedback),
                                 (-gm, -gm * cf * self.r_feedback))
        kt4 = 4 * BOLTZMANN * (temperature + CELSIUS)
        powers = {}
        for name, resistance, transfer in (("Mfb", self.r_feedback, feedback), ("Mdac", self.r_dac, dac)):
            density = kt4 * resistance * np.abs(np.polynomial.polynomial.polyval(s, transfer) / closed) ** 2
            powers[name] = float(np.trapezoid(density * frequency, np.log(frequency)))
        return powers


@dataclass
class SwitchFigures:
    name: str
    phase: str
    w: float
    l: float
    voltage: float
    resistance: float
    pole: float = math.nan
    zero: float = math.nan
    capacitance: float = math.nan
    lag: float = math.nan
    tau_shift: float = math.nan
    noise: float = math.nan


def switch_figures(spec, switches, table, corner, loop_of, crossover, noise):
    """Each switch at its largest on-resistance over the voltages that it passes; for the two in the
    loop, its pole, the phase that it takes at the crossover and the change of tau, each switch alone."""
    found = {}
    for name, voltages in passed_voltages(spec).items():
        switch = switches[name]
        resistance, voltage = largest_resistance(table, name, switch, corner.vdd, voltages)
        figures = SwitchFigures(name, PHASES[name], switch.w, switch.l, voltage, resistance)
        if name in LOOP_SWITCHES:
            alone = loop_of(**{"Mfb": {"r_feedback": resistance}, "Mdac": {"r_dac": resistance}}[name])
            figures.pole = alone.pole()
            figures.capacitance = 1 / (2 * math.pi * figures.pole * resistance)
            figures.zero = 1 / (2 * math.pi * resistance * alone.cs) if name == "Mdac" else math.nan
            figures.lag = alone.lag(crossover)
            figures.tau_shift = alone.tau() - loop_of().tau()
            figures.noise = noise[name]
        found[name] = figures
    return found


# figures at one corner

@dataclass
class CornerFigures:
    corner: object
    cs: float
    cf: float
    cgg: float
    c_node: float
    beta: float
    c_out: float
    load_effective: float
    gm: float
    tau: float
    slew_rate: float
    tail: float
    steps: list
    slewing: float
    linear: float
    settle: float
    crossover: float
    phase_margin: float
    gains_db: dict
    sampled_noise: float
    amplifier_noise: float
    noise: float
    noise_parts: dict
    current: float
    booster_crossover: float
    booster_ratio: float
    booster_level: float
    booster_crossovers: dict
    tau_loop: float = math.nan
    ota_margin: float = math.nan
    switch_lag: float = math.nan
    ota_noise: float = math.nan
    switch_noise: float = math.nan
    switches: dict = field(repr=False, default_factory=dict)
    points: dict = field(repr=False, default_factory=dict)
    noise_groups: dict = field(default_factory=dict)
    noise_level: float = math.nan


def step_times(spec, cs, cf, c_sum, c_out, slew_rate, tau, tau_of=None):
    """Slewing and settling of every residue step; tau_of(vdac, final) gives a step its own tau."""
    results = []
    for level, direction, vin in residue_steps(spec):
        summing, start = start_of_amplification(vin, level, spec.vcm, cs, cf, c_sum, spec.load + c_out)
        final = settled_output(vin, level, cs, cf)
        here = tau_of(level, final) if tau_of else tau
        slewing, linear = settling(final - start, slew_rate, here, spec.settling_error)
        results.append({"vdac": level, "direction": direction, "vin": vin, "start": start, "final": final,
                        "step": final - start, "tau": here, "slewing": slewing, "linear": linear,
                        "time": slewing + linear})
    return results


def longest_settling(steps, spec, cs, cf, c_sum, c_out, slew_rate, tau, error):
    """The longest time of step_times: settling grows with the step, so it is the time of the largest."""
    largest = 0.0
    for level, direction, vin in steps:
        summing, start = start_of_amplification(vin, level, spec.vcm, cs, cf, c_sum, spec.load + c_out)
        largest = max(largest, abs(settled_output(vin, level, cs, cf) - start))
    slewing, linear = settling(largest, slew_rate, tau, error)
    return slewing + linear


def corner_figures(spec, sizes, tables, corner, unit, switches=None):
    """Figures of the sized stage at one corner; switches are the stage's switch sizes, the Spec's
    unless given."""
    switches = spec.switches if switches is None else switches
    cs, cf = spec.cs_units * unit, spec.cf_units * unit
    levels = output_levels(spec)
    points = {level: O.operating_point(sizes, tables, corner.vdd, spec.vcm, level, spec.ibias) for level in levels}
    middle = points[levels[1]]
    gm = middle["M2"].gm
    cgg = middle["M2"].cgg
    c_node = summing_node(cs, cf, cgg, spec.sum_parasitic, spec.coupling)
    beta = feedback_factor(cs, cf, cgg, spec.sum_parasitic, spec.coupling)
    c_out = O.output_capacitance(middle) + spec.output_parasitic
    load_effective = effective_load(spec.load, c_out, cf, beta)
    tau_loop = time_constant(load_effective, beta, gm)
    tail = middle["M3"].id
    slew_rate = tail / load_effective
    single_pole = beta * gm / (2 * math.pi * load_effective)

    # the loop of the amplification phase with the OTA's poles and the switches (DR18): each step ends with
    # the feedback switch at the settled output and the DAC switch at its level, and takes the slowest
    # closed-loop pole of that loop as its tau. The crossover is taken as the loop bench holds the stage,
    # at the middle output and DAC levels.
    nmos = tables.of(O.NMOS)
    ota_poles = O.poles(middle)
    ota_loop = ota_response(ota_poles)

    def loop_of(r_feedback=0.0, r_dac=0.0, ota=None):
        return AmplificationLoop(gm, spec.load + c_out, cs, cf, cgg + spec.sum_parasitic, spec.coupling,
                                 r_feedback, r_dac, ota)

    def resistances(vdac, vout):
        return {"r_feedback": switch_resistance(nmos, "Mfb", switches["Mfb"], corner.vdd, vout),
                "r_dac": switch_resistance(nmos, "Mdac", switches["Mdac"], corner.vdd, vdac)}

    def tau_of(vdac, vout):
        return loop_of(**resistances(vdac, vout), ota=ota_loop).tau()

    steps = step_times(spec, cs, cf, cgg + spec.sum_parasitic, c_out, slew_rate, tau_loop, tau_of)
    longest = max(steps, key=lambda item: item["time"])
    crossover = loop_of(**resistances(spec.dac_levels[1], levels[1]), ota=ota_loop).crossover()
    switch_lag = max(loop_of(**resistances(item["vdac"], item["final"])).lag(crossover) for item in steps)
    ota_margin = O.phase_margin(crossover, ota_poles)
    boosters = {level: O.booster_crossover(point) for level, point in points.items()}
    booster_level, booster, booster_ratio = booster_figure(boosters, crossover)
    thermal, flicker, parts = O.input_noise_density(middle)
    sampled = sampled_noise(corner.temperature, c_node, cs, cf)

    # the OTA's devices at each output level, as the noise bench takes them; the worst level counts
    levels_noise = {level: device_noise(point, spec.load + O.output_capacitance(point) + spec.output_parasitic,
                                        cs, cf, point["M2"].cgg + spec.sum_parasitic, spec.coupling,
                                        spec.noise_band)
                    for level, point in points.items()}
    noise_level = worst({level: sum(powers.values()) for level, powers in levels_noise.items()}, "max")
    ota = math.sqrt(sum(levels_noise[noise_level].values()))

    # switch noise with each switch at its largest resistance
    voltages = passed_voltages(spec)
    largest = {"r_feedback": largest_resistance(nmos, "Mfb", switches["Mfb"], corner.vdd, voltages["Mfb"])[0],
               "r_dac": largest_resistance(nmos, "Mdac", switches["Mdac"], corner.vdd, voltages["Mdac"])[0]}
    powers = loop_of(**largest, ota=ota_response(ota_poles)).noise(corner.temperature, spec.noise_band)
    switch_noise = math.sqrt(sum(powers.values()))
    amplifier = math.hypot(ota, switch_noise)
    found = switch_figures(spec, switches, nmos, corner, lambda **given: loop_of(**given, ota=ota_loop), crossover,
                           {name: math.sqrt(power) / spec.gain for name, power in powers.items()})

    groups = {name: math.sqrt(power) / spec.gain for name, power in noise_groups(levels_noise[noise_level]).items()}
    groups["switches"] = switch_noise / spec.gain
    noise = math.sqrt(sampled ** 2 + (amplifier / spec.gain) ** 2)
    current = max(O.supply_current(point) for point in points.values()) + spec.ibias
    gains = {level: O.dc_gain_db(point) for level, point in points.items()}
    return CornerFigures(
        corner=corner, cs=cs, cf=cf, cgg=cgg, c_node=c_node, beta=beta, c_out=c_out,
        load_effective=load_effective, gm=gm, tau=max(item["tau"] for item in steps), slew_rate=slew_rate,
        tail=tail, steps=steps, slewing=longest["slewing"], linear=longest["linear"], settle=longest["time"],
        crossover=crossover, phase_margin=ota_margin - switch_lag, gains_db=gains, sampled_noise=sampled,
        amplifier_noise=amplifier / spec.gain, noise=noise, noise_parts=parts, current=current,
        booster_crossover=booster, booster_ratio=booster_ratio, booster_level=booster_level,
        booster_crossovers=boosters, tau_loop=tau_loop, ota_margin=ota_margin,
        switch_lag=switch_lag, ota_noise=ota / spec.gain, switch_noise=switch_noise / spec.gain, switches=found,
        points=points, noise_groups=groups, noise_level=noise_level)


# fast model for the search

class CornerModel:
    """One corner reduced to what the search needs: the tail and sink currents per um from
    their bias diodes, the pair's gm, gate capacitance and noise against current density,
    and per-ampere figures of the devices whose density the bias network fixes."""

    def __init__(self, spec, tables, corner, kept, design):
        self.corner = corner
        self.steps = residue_steps(spec)
        self.settling_error = spec.settling_error
        n, p = tables.of(O.NMOS), tables.of(O.PMOS)
        vdd = corner.vdd
        local = O.design_point(spec, tables, kept, vdd, design["cascode_n"])
        self.tail = local["tail"] / design["tail"]
        self.sink = local["sink"] / design["sink"]
        sink = n.point(spec.ota["sink"].l, O.gate_voltage(n, kept["M17"], spec.ibias), local["fb"], 0.0)
        self.sink_noise = (sink["sid"] / sink["id"], sink["sfl"] / sink["id"])

        pair = spec.ota["pair"]
        grid = p.axes[1]
        grid = grid[grid > 0.3]
        vsb = min(max(vdd - spec.vcm - 1.1, 0.0), 1.8)
        values = {name: p.lookup(name, pair.l, grid, O.NOMINAL["pair"]["vds"], vsb)
                  for name in ("id", "gm", "cgg", "sid", "sfl")}
        usable = np.all([values[name] > 0 for name in values], axis=0)
        self.pair_log_density = np.log(values["id"][usable])
        if np.any(np.diff(self.pair_log_density) <= 0):
            raise O.SizingError(f"the pair's current does not rise with VSG at {corner.name}")
        self.pair = {name: np.log(values[name][usable]) for name in ("gm", "cgg", "sid", "sfl")}
        self._densities = self.pair_log_density.tolist()
        self._curves = {name: curve.tolist() for name, curve in self.pair.items()}

        self.per_ampere = {}
        for role, table in (("cascode_n", n), ("mirror_p", p), ("cascode_p", p)):
            nominal = O.NOMINAL[role]
            probe = O.Mos(role, 1.0, spec.ota[role].l, 1)
            vgs = O.gate_voltage(table, probe, design[role], vds=nominal["vds"], vsb=nominal["vsb"])
            point = table.point(spec.ota[role].l, vgs, nominal["vds"], nominal["vsb"])
            self.per_ampere[role] = {name: point[name] / point["id"] for name in ("cdd", "sid", "sfl")}

    def pair_at(self, density):
        x = math.log(density)
        nodes = self._densities
        if not nodes[0] <= x <= nodes[-1]:
            return None
        index = min(max(bisect.bisect_right(nodes, x) - 1, 0), len(nodes) - 2)
        share = (x - nodes[index]) / (nodes[index + 1] - nodes[index])
        return {name: math.exp(curve[index] + share * (curve[index + 1] - curve[index]))
                for name, curve in self._curves.items()}


def fast_figures(spec, model, tail_current, pair_width, unit, correction=None):
    corner = model.corner
    noise_scale, time_scale, current_scale = (correction or {}).get(corner.name, (1.0, 1.0, 1.0))
    cs, cf = spec.cs_units * unit, spec.cf_units * unit
    tail = tail_current * model.tail
    sink = (0.5 + spec.cascode_ratio) * tail_current * model.sink
    branch = sink - tail / 2
    pair = model.pair_at(tail / 2 / pair_width)
    if branch <= 0 or pair is None:
        return None
    gm, cgg = pair["gm"] * pair_width, pair["cgg"] * pair_width
    c_out = branch * (model.per_ampere["cascode_n"]["cdd"] + model.per_ampere["cascode_p"]["cdd"]) + spec.output_parasitic
    beta = feedback_factor(cs, cf, cgg, spec.sum_parasitic, spec.coupling)
    load_effective = effective_load(spec.load, c_out, cf, beta)
    tau = time_constant(load_effective, beta, gm)
    settle = longest_settling(model.steps, spec, cs, cf, cgg + spec.sum_parasitic, c_out, tail / load_effective, tau,
                              model.settling_error)
    thermal = (2 * pair["sid"] * pair_width + 2 * sink * model.sink_noise[0]
               + 2 * branch * model.per_ampere["mirror_p"]["sid"]) / gm ** 2
    flicker = (2 * pair["sfl"] * pair_width + 2 * sink * model.sink_noise[1]
               + 2 * branch * model.per_ampere["mirror_p"]["sfl"]) / gm ** 2
    crossover = beta * gm / (2 * math.pi * load_effective)
    sampled = sampled_noise(corner.temperature, summing_node(cs, cf, cgg, spec.sum_parasitic, spec.coupling), cs, cf)
    amplifier = amplifier_noise(thermal, flicker, beta, crossover, spec.noise_band) / spec.gain * noise_scale
    current = (tail + 2 * branch + spec.bias_current + spec.booster_current + spec.ibias) * current_scale
    return {"settle": settle * time_scale, "noise": math.hypot(sampled, amplifier),
            "amplifier": amplifier / noise_scale, "sampled": sampled, "current": current}


# the solver

def check_tables(spec, tables):
    """Every table that the Spec's corners need, with every fault named at once."""
    faults = []
    for corner in spec.corners:
        for device in (O.NMOS, O.PMOS):
            try:
                tables.get(device, corner.process, table_temperature(corner))
            except (TableError, O.SizingError) as error:
                faults.append(str(error))
    if faults:
        raise TableError("namset will not size with these tables:\n  " + "\n  ".join(faults))


def table_temperature(corner):
    if corner.temperature != round(corner.temperature):
        raise TableError(f"corner {corner.name} is at {corner.temperature:g} C; tables are built at whole degrees")
    return int(round(corner.temperature))


def corner_tables(tables, corner):
    temperature = table_temperature(corner)
    return O.CornerTables(tables.get(O.NMOS, corner.process, temperature),
                          tables.get(O.PMOS, corner.process, temperature))


def sizing_corner(spec):
    for corner in spec.corners:
        if corner.process == "tt" and corner.temperature == 27:
            return corner
    raise O.SizingError("the Spec has no tt corner at 27 C, at which the devices are sized")


@dataclass
class Sizing:
    spec: object
    unit_side: float
    units: dict
    sizes: dict
    tail_current: float
    pair_gm_id: float
    corners: dict
    attempts: list
    tables: object
    schematic: Path
    limits: dict
    stage: Path = None

    def worst(self, name, sense):
        return worst({key: getattr(figures, name) for key, figures in self.corners.items()}, sense)

    def misses(self):
        return misses(self.spec, {key: {"settle": f.settle, "noise": f.noise, "current": f.current,
                                        "gain": min(f.gains_db.values()), "phase_margin": f.phase_margin,
                                        "booster_ratio": f.booster_ratio}
                                  for key, f in self.corners.items()}, self.limits)

    def table(self):
        return render(self)

    def write(self, path=None, stage=None):
        """Write M1 to M11 into the OTA schematic, and the capacitor unit and the Spec's switch sizes into
        the stage schematic. Both files are checked before either is written. Returns the changes
        made to each."""
        path = Path(path) if path else self.schematic
        stage = Path(stage) if stage else self.stage
        wanted = {name: {"w": mos.w, "l": mos.l, "ng": mos.ng} for name, mos in self.sizes.items() if name in O.SIZED}
        units = self.stage_sizes(stage)
        planned_edits(path, wanted)
        planned_edits(stage, units, STAGE_SYMBOLS)
        return write_sizes(path, wanted), write_sizes(stage, units, symbols=STAGE_SYMBOLS)

    def stage_sizes(self, stage):
        caps = read_caps(stage)
        count = self.spec.cs_units + self.spec.cf_units
        if len(caps) != count:
            raise SchematicError(f"{stage}: {len(caps)} cap_cmim instances, not the {count} units of Cs and Cf")
        sizes = {name: {"w": self.unit_side, "l": self.unit_side} for name in caps}
        sizes.update({name: {"w": switch.w, "l": switch.l} for name, switch in self.spec.switches.items()})
        return sizes


def misses(spec, figures, limits):
    """Rows that the predicted figures break, one line each, at their worst corner: the Spec's
    settling, noise and current, the gain and margin of the limits file and the booster's speed."""
    rows = (("settle", "max", spec.settling_time, "settling time", 1e9, "ns"),
            ("noise", "max", spec.noise_limit, "noise", 1e6, "uV"),
            ("current", "max", spec.current_limit, "current", 1e6, "uA"),
            ("gain", "min", limits["gain"], "gain", 1, "dB"),
            ("phase_margin", "min", limits["phase_margin"], "phase margin", 1, "deg"),
            ("booster_ratio", "min", BOOSTER_RATIO, "booster crossover", 1, "times the loop crossover"))
    found = []
    for key, sense, limit, label, scale, unit in rows:
        corner = worst({name: values[key] for name, values in figures.items()}, sense)
        value = figures[corner][key]
        if (value > limit) if sense == "max" else (value < limit):
            found.append(f"{label} {value * scale:.4g} {unit} at {corner}, limit {limit * scale:.4g} {unit}")
    return found


def read_limits(path):
    """The least gain (dB) and phase margin (deg) of the limits file's [[spec]] rows."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpecError(f"the limits file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"the limits file {path} cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"the limits file {path} is not valid TOML: {error}") from None
    entries = data.get("spec")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"the limits file {path} has no [[spec]] list")
    limits = {}
    for key, row in LIMIT_ROWS.items():
        found = [entry for entry in entries if entry.get("name") == row]
        if len(found) != 1:
            raise SpecError(f"the limits file {path} has {len(found)} [[spec]] rows named {row}, expected one")
        value = found[0].get("min")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SpecError(f"the {row} row of {path} has min {value!r}, not a number")
        limits[key] = float(value)
    return limits


def default_limits(spec):
    if spec.lock is not None:
        return spec.lock
    # a Spec without a lock (a test copy at one corner) still binds to the project's own rows
    return Path(__file__).resolve().parents[1] / "signoff" / f"{spec.stage}.limits.toml"


def size_mdac(spec, tables=None, schematic=None, progress=None, stage=None):
    kit = Kit(spec.kit)
    limits = read_limits(default_limits(spec))
    tables = tables if tables is not None else Tables(kit=kit)
    check_tables(spec, tables)
    schematic = Path(schematic) if schematic else default_schematic(spec)
    drawn = read_sizes(schematic)
    fault = O.drawing_fault(drawn)
    if fault:
        raise O.SizingError(f"{schematic} {fault}")
    kept = {name: O.Mos(name, drawn[name]["w"], drawn[name]["l"], drawn[name]["ng"]) for name in O.KEPT}
    mim = kit.mim
    nominal = sizing_corner(spec)
    nominal_tables = corner_tables(tables, nominal)
    design = O.design_point(spec, nominal_tables, kept, nominal.vdd)
    models = [CornerModel(spec, corner_tables(tables, corner), corner, kept, design) for corner in spec.corners]
    low, high = spec.unit_side
    sides = [round(low + index * spec.side_step, 6)
             for index in range(int(round((high - low) / spec.side_step)) + 1)]
    gm_ids = np.arange(spec.ota["pair"].gm_id[0], spec.ota["pair"].gm_id[1] + 1e-9, GM_ID_STEP)
    densities = {float(g): O.pair_density(spec, nominal_tables, float(g)) for g in gm_ids}

    def units_at(side):
        return {corner.name: mim_unit(side, *mim[corner.cap]) for corner in spec.corners}

    def fast(tail, width, units, correction):
        results = {}
        for model in models:
            figures = fast_figures(spec, model, tail, width, units[model.corner.name], correction)
            if figures is None:
                return None
            results[model.corner.name] = figures
        return results

    # the corner that last failed to settle is tried first, so most failing tails cost one corner
    order = list(models)

    def settles(tail, width, units, correction):
        for model in order:
            figures = fast_figures(spec, model, tail, width, units[model.corner.name], correction)
            if figures is None or figures["settle"] > spec.settling_time:
                order.remove(model)
                order.insert(0, model)
                return False
        return True

    def least_tail(side, correction):
        units = units_at(side)
        best = None
        for g, density in densities.items():
            low_tail, high_tail = 1e-6, spec.current_limit
            if not settles(high_tail, high_tail / 2 / density, units, correction):
                continue
            for _ in range(TAIL_BISECTIONS):
                middle = (low_tail + high_tail) / 2
                if settles(middle, middle / 2 / density, units, correction):
                    high_tail = middle
                else:
                    low_tail = middle
            if best is None or high_tail < best[0]:
                best = (high_tail, g, high_tail / 2 / density)
        if best is None:
            return None
        tail, g, width = best
        found = fast(tail, width, units, correction)
        return {"side": side, "tail": tail, "gm_id": g, "width": width,
                "noise": max(item["noise"] for item in found.values()),
                "current": max(item["current"] for item in found.values())}

    def search(correction):
        def at(side):
            found = least_tail(side, correction)
            if progress and found:
                progress(f"  unit {found['side']:.2f} um: tail {found['tail'] * 1e6:.1f} uA at gm/ID "
                         f"{found['gm_id']:g}, noise {found['noise'] * 1e6:.1f} uV, current "
                         f"{found['current'] * 1e6:.1f} uA")
            return found

        chosen = choose_unit(sides, at, spec.noise_aim, spec.current_aim)
        if chosen is None:
            raise O.SizingError(f"no unit from {low:g} to {high:g} um settles in {spec.settling_time * 1e9:g} ns "
                                f"within the current aim of {spec.current_aim * 1e6:g} uA")
        return chosen

    # search on the reduced model, then evaluate every device at its real bias and correct the model
    correction = {}
    attempts = []
    retry = False
    for attempt in range(FULL_ATTEMPTS):
        if progress:
            progress(f"search {attempt + 1}")
        if not retry:
            chosen = search(correction)
        retry = False
        units = units_at(chosen["side"])
        sizes = O.size_ota(spec, design, chosen["tail"], chosen["width"], kept)
        corners = {corner.name: corner_figures(spec, sizes, corner_tables(tables, corner), corner, units[corner.name])
                   for corner in spec.corners}
        settle = max(f.settle for f in corners.values())
        noise = max(f.noise for f in corners.values())
        attempts.append(dict(chosen, full_settle=settle, full_noise=noise))
        if progress:
            progress(f"  sized circuit: settling {settle * 1e9:.2f} ns, noise {noise * 1e6:.1f} uV")
        fresh = {}
        for model in models:
            name = model.corner.name
            reduced = fast_figures(spec, model, chosen["tail"], chosen["width"], units[name])
            fresh[name] = (corners[name].amplifier_noise / reduced["amplifier"], corners[name].settle / reduced["settle"],
                           corners[name].current / reduced["current"])
        current = max(f.current for f in corners.values())
        settled = settle <= spec.settling_time and current <= spec.current_aim and noise <= spec.noise_aim
        if settled:
            break
        if converged(fresh, correction):
            if settle <= spec.settling_time:
                break
            # the model has converged but the sized circuit is just slow: more tail, same gm/ID
            chosen = dict(chosen, tail=chosen["tail"] * TAIL_STEP, width=chosen["width"] * TAIL_STEP)
            retry = True
        previous, correction = correction, fresh
    else:
        raise O.SizingError(unconverged(FULL_ATTEMPTS, fresh, previous, settle, spec.settling_time))
    return Sizing(spec=spec, unit_side=chosen["side"], units=units, sizes=sizes, tail_current=chosen["tail"],
                  pair_gm_id=chosen["gm_id"], corners=corners, attempts=attempts, tables=tables,
                  schematic=schematic, limits=limits, stage=Path(stage) if stage else schematic.with_name("mdac.sch"))


def converged(fresh, previous, tolerance=CORRECTION_TOLERANCE):
    if not previous:
        return False
    return all(abs(new / old - 1) <= tolerance
               for name in fresh for new, old in zip(fresh[name], previous[name]))


def unconverged(count, fresh, previous, settle, settling_time):
    """Why the correction loop ended without a sizing: the largest move of a correction in its
    last round, or a converged model whose sized circuit is still slow."""
    start = f"the sizing did not converge in {count} sized circuit{'' if count == 1 else 's'}: "
    if not previous:
        return start + "the first gives no correction to compare with"
    moves = {(name, kind): abs(new / old - 1)
             for name in fresh for kind, new, old in zip(CORRECTIONS, fresh[name], previous[name])}
    name, kind = worst(moves, "max")
    if moves[name, kind] > CORRECTION_TOLERANCE:
        return start + (f"the {kind} correction at {name} moved by {moves[name, kind] * 100:.2f} % in the last, "
                        f"against {CORRECTION_TOLERANCE * 100:g} %")
    return start + (f"the model's corrections agree, but the last sized circuit settles in {settle * 1e9:.2f} ns "
                    f"against {settling_time * 1e9:g} ns")


def choose_unit(sides, at, noise_aim, current_aim):
    """The largest side within the current aim, found by bisection on the side grid because the current
    rises with the unit above its least, then below it the least side that meets the noise aim, or when
    none does, the one of least noise among those tried. at(side) gives a side's noise and corrected
    current, or None when no tail settles; None when no side is within the aim."""
    cache = {}

    def tried(index):
        if index not in cache:
            cache[index] = at(sides[index])
        return cache[index]

    def within(index):
        found = tried(index)
        return found is not None and found["current"] <= current_aim

    def meets(index):
        return within(index) and tried(index)["noise"] <= noise_aim

    # a bracket for the largest side: the top itself, or the largest of a coarse grid within the aim
    top = len(sides) - 1
    if within(top):
        largest = top
    else:
        stride = max(1, len(sides) // 16)
        coarse = list(range(0, top, stride))
        inside = [index for index in coarse if within(index)]
        if not inside:
            return None
        largest = inside[-1]
        outside = next((index for index in coarse if index > largest), top)
        while outside - largest > 1:
            middle = (largest + outside) // 2
            if within(middle):
                largest = middle
            else:
                outside = middle

    if meets(largest):
        failing, passing = -1, largest
        while passing - failing > 1:
            middle = (failing + passing) // 2
            if meets(middle):
                passing = middle
            else:
                failing = middle
        return tried(passing)

    candidates = [index for index in sorted(cache) if index <= largest and within(index)]
    return tried(min(candidates, key=lambda index: tried(index)["noise"]))


def default_schematic(spec):
    root = Path(spec.path).resolve().parent.parent if spec.path else Path.cwd()
    return root / "xschem" / "ota.sch"


# printout

ROLE_OF = {name: role for role, names in O.ROLES.items() for name in names}


def switch_corner(corners):
    """The corner of the largest feedback switch resistance."""
    return worst({name: f.switches["Mfb"].resistance for name, f in corners.items()}, "max")


def switch_block(sizing):
    name = switch_corner(sizing.corners)
    f = sizing.corners[name]
    lines = [f"switches at {name}, the corner of the largest feedback switch resistance, each at the largest "
             f"resistance over the voltages it passes with {f.corner.vdd:g} V on its gate; pole, zero, phase at the "
             f"{f.crossover / 1e6:.1f} MHz crossover (a lag positive), tau change and output noise over the gain "
             f"of each loop switch alone:",
             f"{'switch':<8}{'clock':<6}{'W um':>7}{'L um':>6}{'passes V':>9}{'Ron Ohm':>9}{'Ron Ohm um':>11}"
             f"{'C fF':>7}{'pole MHz':>10}{'zero MHz':>10}{'lag deg':>9}{'tau ns':>8}{'noise uV':>9}"]
    for switch in f.switches.values():
        row = (f"{switch.name:<8}{switch.phase:<6}{switch.w:>7.2f}{switch.l:>6.2f}{switch.voltage:>9.3f}"
               f"{switch.resistance:>9.1f}{switch.resistance * switch.w:>11.0f}")
        if switch.name in LOOP_SWITCHES:
            zero = f"{switch.zero / 1e6:>10.1f}" if math.isfinite(switch.zero) else f"{'':>10}"
            row += (f"{switch.capacitance * 1e15:>7.1f}{switch.pole / 1e6:>10.1f}{zero}{switch.lag:>+9.2f}"
                    f"{switch.tau_shift * 1e9:>+8.3f}{switch.noise * 1e6:>9.1f}")
        lines.append(row.rstrip())
    lines.append(f"both loop switches at their steps: {f.switch_lag:+.2f} deg at the crossover (largest lag of the "
                 f"steps), tau {f.tau * 1e9:.3f} ns in the loop with the OTA's poles and the switches against "
                 f"{f.tau_loop * 1e9:.3f} ns single-pole, noise {f.switch_noise * 1e6:.1f} uV")
    return lines


def render(sizing):
    spec = sizing.spec
    nominal = sizing_corner(spec)
    figures = sizing.corners[nominal.name]
    levels = output_levels(spec)
    middle = figures.points[levels[1]]
    lines = [f"namset size {spec.stage}: gain {spec.gain:g}, output {spec.output_low:g} to {spec.output_high:g} V, "
             f"fclk {spec.fclk / 1e6:g} MHz, load {spec.load * 1e12:g} pF, settling to {spec.settling_accuracy:g} "
             f"of {spec.output_span:g} V in {spec.settling_time * 1e9:g} ns",
             f"tables: {sizing.tables.folder}", ""]
    typical = sizing.units[nominal.name]
    lines += [f"capacitors: unit cap_cmim {sizing.unit_side:.2f} x {sizing.unit_side:.2f} um, "
              f"{typical * 1e15:.2f} fF at typ; Cs {spec.cs_units} units {spec.cs_units * typical * 1e15:.1f} fF, "
              f"Cf {spec.cf_units} units {spec.cf_units * typical * 1e15:.1f} fF", ""]
    lines.append(f"devices at {nominal.name} with vout at {middle.vout:g} V:")
    lines.append(f"{'device':<8}{'role':<11}{'W um':>9}{'L um':>7}{'ng':>5}{'I uA':>9}{'gm/ID':>8}{'VDS V':>8}{'Vdsat V':>9}")
    for name in O.SIZED + O.KEPT:
        mos = sizing.sizes[name]
        device = middle[name]
        lines.append(f"{name:<8}{ROLE_OF.get(name, 'kept'):<11}{mos.w:>9.2f}{mos.l:>7.2f}{mos.ng:>5d}"
                     f"{device.id * 1e6:>9.2f}{device.gm / device.id:>8.2f}{device.vds:>8.3f}{device.vdsat:>9.3f}")
    lines.append("")
    gain_labels = "".join(f"{f'A{level:.3g} dB':>9}" for level in levels)
    header = (f"{'corner':<12}{'beta':>7}{'Cg fF':>7}{'CL fF':>7}{'tau ns':>8}{'1p ns':>7}{'SR V/us':>9}{'slew ns':>9}"
              f"{'lin ns':>8}{'set ns':>8}{gain_labels}{'PM deg':>8}{'sw deg':>8}"
              f"{'fc MHz':>8}{'fbst MHz':>9}{'fbst/fc':>8}{'at V':>6}{'kTC uV':>8}{'amp uV':>8}{'sw uV':>7}{'tot uV':>8}"
              f"{'I uA':>8}")
    lines.append(header)
    for name, f in sizing.corners.items():
        gains = list(f.gains_db.values())
        lines.append(f"{name:<12}{f.beta:>7.4f}{f.cgg * 1e15:>7.1f}{f.load_effective * 1e15:>7.0f}{f.tau * 1e9:>8.3f}"
                     f"{f.tau_loop * 1e9:>7.3f}"
                     f"{f.slew_rate / 1e6:>9.1f}{f.slewing * 1e9:>9.2f}{f.linear * 1e9:>8.2f}{f.settle * 1e9:>8.2f}"
                     f"{gains[0]:>9.1f}{gains[1]:>9.1f}{gains[2]:>9.1f}{f.phase_margin:>8.1f}{f.switch_lag:>+8.2f}"
                     f"{f.crossover / 1e6:>8.1f}{f.booster_crossover / 1e6:>9.1f}{f.booster_ratio:>8.2f}"
                     f"{f.booster_level:>6.2f}"
                     f"{f.sampled_noise * 1e6:>8.1f}{f.amplifier_noise * 1e6:>8.1f}{f.switch_noise * 1e6:>7.1f}"
                     f"{f.noise * 1e6:>8.1f}{f.current * 1e6:>8.1f}")
    lines.append("")
    for label, key, sense in (("settling", "settle", "max"), ("noise", "noise", "max"),
                              ("current", "current", "max"), ("phase margin", "phase_margin", "min"),
                              ("booster ratio", "booster_ratio", "min")):
        lines.append(f"worst {label}: {sizing.worst(key, sense)}")
    gain_corner = worst({name: min(f.gains_db.values()) for name, f in sizing.corners.items()}, "min")
    lines.append(f"worst gain: {gain_corner}")
    lines.append("")
    noisy_name = sizing.worst("noise", "max")
    noisy = sizing.corners[noisy_name]
    lines.append(f"noise groups at {noisy_name}, the worst noise corner, with vout at {noisy.noise_level:g} V, "
                 f"input-referred uV (namset report mdac sets them beside the noise bench):")
    lines.append("  " + ", ".join(f"{name} {value * 1e6:.1f}" for name, value in noisy.noise_groups.items())
                 + f"; sampled {noisy.sampled_noise * 1e6:.1f}, total {noisy.noise * 1e6:.1f}")
    lines.append("")
    lines += switch_block(sizing)
    found = sizing.misses()
    lines.append("misses: " + ("; ".join(found) if found else "none"))
    return "\n".join(lines) + "\n"
