import dataclasses
import math
import numbers
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

CAPS = ("typ", "bcs", "wcs")
ROLES = ("pair", "tail", "sink", "cascode_n", "mirror_p", "cascode_p")
# the switches of the stage and the inverter that makes p2b, by their instance names in xschem/mdac.sch
SWITCHES = ("Msum", "Mins", "Minf", "Mdac", "Mfb", "Mrst", "Minvp", "Minvn")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
QUANTITY = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnumkMG]?)")

ASSUMPTIONS = ("sum_parasitic", "coupling", "output_parasitic", "sink_vds", "cascode_ratio",
               "bias_current", "booster_current")

# yaml key -> Spec attribute, a section, or a [low, high] list split over two attributes
LAYOUT = {
    "stage": "stage",
    "kit": "kit",
    "lock": "lock",
    "gain": "gain",
    "output_range": ("output_low", "output_high"),
    "vcm": "vcm",
    "references": {"vrl": "vrl", "vrh": "vrh"},
    "fclk": "fclk",
    "clock": {"gap": "clock_gap", "edge": "clock_edge"},
    "load": "load",
    "settling": {"accuracy": "settling_accuracy", "window": "settling_window", "time": "settling_time"},
    "noise": {"limit": "noise_limit", "aim": "noise_aim", "band": "noise_band"},
    "current": {"limit": "current_limit", "aim": "current_aim", "ibias": "ibias"},
    "temperature": ("temperature_low", "temperature_high"),
    "corners": "corners",
    "assumptions": {name: name for name in ASSUMPTIONS},
    "capacitors": {"cf_units": "cf_units", "unit_side": "unit_side", "side_step": "side_step"},
    "ota": {**{role: role for role in ROLES}, "finger_width": "finger_width"},
    "switches": "switches",
}


class SpecError(Exception):
    def __init__(self, message, field=None, reason=None):
        super().__init__(message)
        self.field = field
        self.reason = reason or message


def parse_quantity(text):
    if not isinstance(text, str):
        raise SpecError(f"expected a quantity as text, got {text!r}")
    match = QUANTITY.fullmatch(text.strip())
    if match is None:
        raise SpecError(f"{text!r} is not a quantity")
    value = float(match[1]) * SUFFIXES.get(match[2], 1.0)
    if not math.isfinite(value):
        raise SpecError(f"{text!r} is out of range")
    return value


def _field_names(layout, prefix=""):
    names = {}
    for key, target in layout.items():
        name = prefix + key
        if isinstance(target, dict):
            names.update(_field_names(target, name + "."))
        elif isinstance(target, tuple):
            names.update({attribute: f"{name}[{index}]" for index, attribute in enumerate(target)})
        else:
            names[target] = name
    return names


NAMES = _field_names(LAYOUT)


class _Loader(yaml.SafeLoader):
    # PyYAML keeps the last of two equal keys without a word, so a repeated key is refused here
    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            try:
                repeated = key in seen
            except TypeError:
                continue
            if repeated:
                raise yaml.constructor.ConstructorError(
                    "while reading a mapping", node.start_mark, f"found the key {key!r} twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    cap: str


@dataclass(frozen=True)
class Device:
    l: float
    gm_id: object = None


@dataclass(frozen=True)
class Switch:
    w: float
    l: float


class _Fields:
    def __init__(self, source):
        self.source = source

    def fail(self, name, message):
        raise SpecError(f"{self.source}: {name}: {message}", name, message)

    def text(self, name, value):
        if not isinstance(value, str) or not value.strip():
            self.fail(name, f"expected a name, got {value!r}")
        return value

    def number(self, name, value, sign=None):
        wanted = f"a {sign} number" if sign else "a number"
        if isinstance(value, str):
            try:
                value = parse_quantity(value)
            except SpecError:
                self.fail(name, f"expected {wanted}, got {value!r}")
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            self.fail(name, f"expected {wanted}, got {value!r}")
        value = float(value)
        if (sign == "positive" and value <= 0) or (sign == "non-negative" and value < 0):
            self.fail(name, f"expected {wanted}, got {value:g}")
        return value

    def whole(self, name, value, least):
        number = self.number(name, value)
        if not number.is_integer() or number < least:
            self.fail(name, f"expected a whole number of at least {least}, got {value!r}")
        return int(number)

    def pair(self, name, value, sign=None):
        if not isinstance(value, (list, tuple)) or len(value) != 2:
            self.fail(name, f"expected a pair [low, high], got {value!r}")
        low = self.number(f"{name}[0]", value[0], sign)
        high = self.number(f"{name}[1]", value[1], sign)
        if not low < high:
            self.fail(name, f"low end {low:g} is not below high end {high:g}")
        return (low, high)

    def mapping(self, name, value, required, optional=()):
        if dataclasses.is_dataclass(value) and not isinstance(value, type):
            value = {item.name: getattr(value, item.name) for item in dataclasses.fields(value)}
        if not isinstance(value, dict):
            self.fail(name, f"expected a mapping, got {value!r}")
        for key in value:
            if key not in required and key not in optional:
                self.fail(f"{name}.{key}", "unknown field")
        for key in required:
            if key not in value:
                self.fail(f"{name}.{key}", "missing")
        return value

    def corners(self, name, value):
        if not isinstance(value, (list, tuple)) or not value:
            self.fail(name, f"expected a list of corners, got {value!r}")
        corners = []
        for index, item in enumerate(value):
            at = f"{name}[{index}]"
            item = self.mapping(at, item, ("name", "process", "vdd", "temperature", "cap"))
            if item["cap"] not in CAPS:
                self.fail(f"{at}.cap", f"expected one of {', '.join(CAPS)}, got {item['cap']!r}")
            corners.append(Corner(
                name=self.text(f"{at}.name", item["name"]),
                process=self.text(f"{at}.process", item["process"]),
                vdd=self.number(f"{at}.vdd", item["vdd"], "positive"),
                temperature=self.number(f"{at}.temperature", item["temperature"]),
                cap=item["cap"],
            ))
        names = [corner.name for corner in corners]
        for index, corner in enumerate(corners):
            if names.index(corner.name) != index:
                self.fail(f"{name}[{index}].name", f"{corner.name!r} is already the name of {name}[{names.index(corner.name)}]")
        return tuple(corners)

    def device(self, name, value):
        value = self.mapping(name, value, ("l",), ("gm_id",))
        gm_id = value.get("gm_id")
        if isinstance(gm_id, (list, tuple)):
            gm_id = self.pair(f"{name}.gm_id", gm_id, "positive")
        elif gm_id is not None:
            gm_id = self.number(f"{name}.gm_id", gm_id, "positive")
        return Device(l=self.number(f"{name}.l", value["l"], "positive"), gm_id=gm_id)

    def ota(self, name, value):
        value = self.mapping(name, value, ROLES)
        return {role: self.device(f"{name}.{role}", value[role]) for role in ROLES}

    def switches(self, name, value):
        value = self.mapping(name, value, SWITCHES)
        found = {}
        for switch in SWITCHES:
            at = f"{name}.{switch}"
            item = self.mapping(at, value[switch], ("w", "l"))
            found[switch] = Switch(w=self.number(f"{at}.w", item["w"], "positive"),
                                   l=self.number(f"{at}.l", item["l"], "positive"))
        return found

    def lock(self, name, value, base):
        if value is None:
            return None
        if not isinstance(value, (str, Path)) or not str(value).strip():
            self.fail(name, f"expected a file name or null, got {value!r}")
        return (base / value).resolve()


@dataclass(frozen=True)
class Spec:
    path: object
    stage: str
    kit: str
    lock: object
    gain: int
    output_low: float
    output_high: float
    vcm: float
    vrl: float
    vrh: float
    fclk: float
    clock_gap: float
    clock_edge: float
    load: float
    settling_accuracy: float
    settling_window: float
    settling_time: float
    noise_limit: float
    noise_aim: float
    noise_band: tuple
    current_limit: float
    current_aim: float
    ibias: float
    temperature_low: float
    temperature_high: float
    corners: tuple
    sum_parasitic: float
    coupling: float
    output_parasitic: float
    sink_vds: float
    cascode_ratio: float
    bias_current: float
    booster_current: float
    cf_units: int
    unit_side: tuple
    side_step: float
    ota: dict
    finger_width: float
    switches: dict

    def replace(self, **changes):
        known = {item.name for item in dataclasses.fields(self)}
        for name in changes:
            if name not in known:
                raise SpecError(f"{self.path or 'spec'}: {name}: not a field of the spec")
        return dataclasses.replace(self, **changes)

    def __post_init__(self):
        if self.path is not None and not isinstance(self.path, (str, Path)):
            raise SpecError(f"spec: path: expected a file name or None, got {self.path!r}")
        path = None if self.path is None else Path(self.path)
        fields = _Fields(path or "spec")

        def number(name, sign=None):
            return fields.number(NAMES[name], getattr(self, name), sign)

        values = {
            "path": path,
            "stage": fields.text(NAMES["stage"], self.stage),
            "kit": fields.text(NAMES["kit"], self.kit),
            "lock": fields.lock(NAMES["lock"], self.lock, path.parent if path else Path.cwd()),
            "gain": fields.whole(NAMES["gain"], self.gain, 2),
            "output_low": number("output_low", "non-negative"),
            "output_high": number("output_high", "positive"),
            "vrl": number("vrl", "non-negative"),
            "vrh": number("vrh", "positive"),
            "temperature_low": number("temperature_low"),
            "temperature_high": number("temperature_high"),
            "noise_band": fields.pair(NAMES["noise_band"], self.noise_band, "positive"),
            "corners": fields.corners(NAMES["corners"], self.corners),
            "cf_units": fields.whole(NAMES["cf_units"], self.cf_units, 1),
            "unit_side": fields.pair(NAMES["unit_side"], self.unit_side, "positive"),
            "ota": fields.ota("ota", self.ota),
            "switches": fields.switches(NAMES["switches"], self.switches),
        }
        for name in ("vcm", "fclk", "clock_gap", "clock_edge", "load", "settling_accuracy", "settling_window",
                     "settling_time", "noise_limit", "noise_aim", "current_limit", "current_aim", "ibias", *ASSUMPTIONS,
                     "side_step", "finger_width"):
            values[name] = number(name, "positive")
        for name, value in values.items():
            object.__setattr__(self, name, value)

        self._check_consistency(fields)
        if self.lock is not None:
            self._compare_lock(fields)

    def _check_consistency(self, fields):
        if not self.output_low < self.output_high:
            fields.fail("output_range", f"low end {self.output_low:g} V is not below high end {self.output_high:g} V")
        if not self.vrl < self.vrh:
            fields.fail("references", f"vrl {self.vrl:g} V is not below vrh {self.vrh:g} V")
        if not self.temperature_low <= self.temperature_high:
            fields.fail("temperature", f"low end {self.temperature_low:g} C is above high end {self.temperature_high:g} C")
        if not self.settling_accuracy < 1:
            fields.fail("settling.accuracy", f"expected a fraction of the output span below 1, got {self.settling_accuracy:g}")
        if self.noise_aim > self.noise_limit:
            fields.fail("noise.aim", f"{self.noise_aim:g} V is above noise.limit {self.noise_limit:g} V")
        if self.current_aim > self.current_limit:
            fields.fail("current.aim", f"{self.current_aim:g} A is above current.limit {self.current_limit:g} A")
        if self.settling_time > self.settling_window:
            fields.fail("settling.time", f"{self.settling_time:g} s is longer than settling.window {self.settling_window:g} s")
        if self.clock_edge > self.clock_gap:
            fields.fail("clock.edge", f"{self.clock_edge * 1e9:g} ns is longer than clock.gap {self.clock_gap * 1e9:g} ns, "
                                      "so p1 and p2 overlap")
        phase = self.amplification_phase
        if phase <= self.clock_edge:
            fields.fail("clock.gap", f"{self.clock_gap * 1e9:g} ns leaves {phase * 1e9:g} ns of p2 at fclk "
                                     f"{self.fclk / 1e6:g} MHz, not more than one {self.clock_edge * 1e9:g} ns edge")
        # the rounding of half a period less the gap must not refuse a read point placed exactly at the end of p2
        if self.settling_window > phase * (1 + 1e-9):
            fields.fail("settling.window", f"the read point {self.settling_window * 1e9:g} ns into p2 is after the end "
                                           f"of p2, {phase * 1e9:g} ns into it at fclk {self.fclk / 1e6:g} MHz (half "
                                           f"the {1e9 / self.fclk:g} ns period less the {self.clock_gap * 1e9:g} ns gap)")
        if not 0 < self.cascode_ratio < 1:
            fields.fail("assumptions.cascode_ratio", f"expected a value between 0 and 1, got {self.cascode_ratio:g}")
        for index, corner in enumerate(self.corners):
            if not self.temperature_low <= corner.temperature <= self.temperature_high:
                fields.fail(f"corners[{index}].temperature",
                            f"{corner.temperature:g} C of corner {corner.name} is outside temperature "
                            f"[{self.temperature_low:g}, {self.temperature_high:g}]")
        try:
            self.cs_units
        except SpecError as error:
            fields.fail("capacitors.cf_units", str(error))

    def _compare_lock(self, fields):
        lock = self.lock
        try:
            data = tomllib.loads(lock.read_text(encoding="utf-8"))
        except FileNotFoundError:
            fields.fail("lock", f"{lock} does not exist")
        except (OSError, UnicodeDecodeError) as error:
            fields.fail("lock", f"{lock} cannot be read ({error})")
        except tomllib.TOMLDecodeError as error:
            fields.fail("lock", f"{lock} is not valid TOML: {error}")

        if "kit" not in data:
            fields.fail("lock", f"{lock} names no kit")
        if data["kit"] != self.kit:
            fields.fail("kit", f"{self.kit!r} differs from {data['kit']!r} in {lock}")

        entries = data.get("corner")
        if not isinstance(entries, list) or not entries:
            fields.fail("lock", f"{lock} has no [[corner]] list")
        locked = {}
        for number, entry in enumerate(entries, 1):
            if not isinstance(entry, dict):
                fields.fail("lock", f"corner {number} in {lock} is not a table")
            for key in ("name", "process", "vdd", "temp"):
                if key not in entry:
                    fields.fail("lock", f"corner {number} in {lock} has no {key}")
            if not isinstance(entry["name"], str):
                fields.fail("lock", f"corner {number} in {lock} has the name {entry['name']!r}, not a string")
            for key in ("vdd", "temp"):
                if isinstance(entry[key], bool) or not isinstance(entry[key], numbers.Real):
                    fields.fail("lock", f"corner {entry['name']} in {lock} has {key} {entry[key]!r}, not a number")
            if entry["name"] in locked:
                fields.fail("lock", f"corner {entry['name']} appears twice in {lock}")
            locked[entry["name"]] = entry

        ours = {corner.name for corner in self.corners}
        for name in locked:
            if name not in ours:
                fields.fail("corners", f"corner {name} of {lock} is missing")
        for corner in self.corners:
            if corner.name not in locked:
                fields.fail(f"corners.{corner.name}", f"corner {corner.name} is not in {lock}")
            entry = locked[corner.name]
            pairs = (("process", entry["process"]), ("vdd", entry["vdd"]),
                     ("temperature", entry["temp"]), ("cap", entry.get("cap", "typ")))
            for name, theirs in pairs:
                mine = getattr(corner, name)
                if isinstance(mine, float):
                    same = math.isclose(mine, theirs, rel_tol=1e-9, abs_tol=1e-12)
                else:
                    same = mine == theirs
                if not same:
                    fields.fail(f"corners.{corner.name}.{name}", f"{mine!r} differs from {theirs!r} in {lock}")

    @property
    def cs_units(self):
        units = (self.gain - 1) * self.cf_units
        if not float(units).is_integer():
            raise SpecError(f"cs_units = (gain - 1) * cf_units = {units:g} is not a whole number")
        return int(units)

    @property
    def amplification_phase(self):
        # p2 rises at half the period and falls one gap before the period ends, so between the 50 % points
        # of its edges it lasts half the period less the gap
        return 1 / (2 * self.fclk) - self.clock_gap

    @property
    def output_span(self):
        return self.output_high - self.output_low

    @property
    def settling_error(self):
        return self.settling_accuracy * self.output_span

    @property
    def dac_levels(self):
        # A 12-bit, 2.5-bit/Phase Column-Parallel Cyclic ADC, Section II
        return (self.vrl, (self.vrh + 5 * self.vrl) / 6, (7 * self.vrl + 5 * self.vrh) / 12)

    @property
    def temperatures(self):
        return tuple(sorted({corner.temperature for corner in self.corners}))


def _load(cls, path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot be read ({error})") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping at the top level, got {type(data).__name__}")

    values = {}
    _flatten(_Fields(path), data, LAYOUT, "", values)
    values["ota"] = {role: values.pop(role) for role in ROLES}
    return cls(path=path, **values)


# the load capacitance is also called load, so the reader is attached after the dataclass is built
# and an instance still shows the capacitance under spec.load
Spec.load = classmethod(_load)


def _flatten(fields, data, layout, prefix, values):
    for key in data:
        if key not in layout:
            fields.fail(f"{prefix}{key}", "unknown field")
    for key, target in layout.items():
        name = prefix + key
        if key not in data:
            fields.fail(name, "missing")
        value = data[key]
        if isinstance(target, dict):
            if not isinstance(value, dict):
                fields.fail(name, f"expected a mapping, got {value!r}")
            _flatten(fields, value, target, name + ".", values)
        elif isinstance(target, tuple):
            if not isinstance(value, list) or len(value) != 2:
                fields.fail(name, f"expected a pair [low, high], got {value!r}")
            values.update(zip(target, value))
        else:
            values[target] = value
