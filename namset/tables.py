import hashlib
import json
import math
import os
import re
import shutil
import zipfile
import zlib
from pathlib import Path

import numpy as np
from jinja2 import Environment, PackageLoader, StrictUndefined
from scipy.optimize import brentq

from .kit import CORNER_LIBRARY, Kit, KitError
from .spice import Job, SpiceError, batch, ngspice_version

FORMAT = "namset-table/1"
DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)

# two 10 um fingers, so the drain junction is the shared one of a folded device
WIDTH = 20.0
FINGERS = 2

LENGTHS = (0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0, 3.0, 5.0, 10.0)
VGS_SWEEP = (0.0, 3.3, 0.025)
VDS_SWEEPS = ((0.05, 0.5, 0.025), (0.6, 1.0, 0.1), (1.2, 3.3, 0.3))
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.4, 1.8)
AXES = ("l", "vgs", "vds", "vsb")

QUANTITIES = {
    "id": "A/um",
    "gm": "S/um",
    "gds": "S/um",
    "gmb": "S/um",
    "cgg": "F/um",
    "cgs": "F/um",
    "cgd": "F/um",
    "cdd": "F/um",
    "sid": "A^2/Hz/um",
    "sfl": "A^2/Hz/um at 1 Hz",
    "vth": "V",
    "vdsat": "V",
}
PER_WIDTH = tuple(name for name, unit in QUANTITIES.items() if unit != "V")

# psp103 operating-point names saved by the sweep
OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
           "sid", "sfl", "vth", "vdss")
OUTPUT_NAME = re.compile(r"@n\.x(\d+)\.n[\w]+\[(\w+)\]")

HEADER_KEYS = ("format", "device", "kit", "library", "section", "corner", "temperature",
               "models_sha256", "ngspice", "width_um", "fingers", "grid", "quantities",
               "units", "shape", "data_sha256", "command")


class TableError(Exception):
    pass


def sweep_points(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


def standard_grid():
    vds = tuple(value for segment in VDS_SWEEPS for value in sweep_points(*segment))
    return {"l": list(LENGTHS), "vgs": list(sweep_points(*VGS_SWEEP)), "vds": list(vds), "vsb": list(VSB)}


def temperature_name(temperature):
    return f"m{-temperature}C" if temperature < 0 else f"{temperature}C"


def table_name(device, corner, temperature):
    return f"{device}-{corner}-{temperature_name(temperature)}.npz"


def default_folder():
    return Path(os.environ.get("NAMSET_TABLES") or "build/tables")


def check_device(kit, device):
    kit.device(device)
    if device not in DEVICES:
        raise KitError(f"namset has no sweep for {device}; it sweeps {', '.join(DEVICES)}")


# storage

def write_table(path, header, data):
    path = Path(path)
    data = np.ascontiguousarray(data, dtype=np.float64)
    header = dict(header, shape=list(data.shape), data_sha256=hashlib.sha256(data.tobytes()).hexdigest())
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    try:
        with open(partial, "wb") as handle:
            np.savez(handle, header=np.array(json.dumps(header, sort_keys=True)), data=data)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (namset tables builds it)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            text = str(archive["header"])
            data = archive["data"]
    except (zipfile.BadZipFile, zlib.error, ValueError, KeyError, EOFError, OSError) as error:
        raise TableError(f"{path}: truncated or garbled table ({error})") from None
    try:
        header = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: garbled header ({error})") from None
    if not isinstance(header, dict):
        raise TableError(f"{path}: garbled header (not a JSON object)")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")
    if header["format"] != FORMAT:
        raise TableError(f"{path}: format {header['format']!r}, expected {FORMAT!r}")
    grid = header["grid"]
    try:
        shape = [len(header["quantities"])] + [len(grid[name]) for name in AXES]
    except (KeyError, TypeError):
        raise TableError(f"{path}: header grid lacks one of {', '.join(AXES)}") from None
    if list(data.shape) != shape or header["shape"] != shape:
        raise TableError(f"{path}: data of shape {list(data.shape)} do not match the header's grid {shape}")
    if hashlib.sha256(np.ascontiguousarray(data).tobytes()).hexdigest() != header["data_sha256"]:
        raise TableError(f"{path}: data do not match the header's checksum")
    for name in AXES:
        nodes = np.asarray(grid[name], dtype=float)
        if len(nodes) > 1 and np.any(np.diff(nodes) <= 0):
            raise TableError(f"{path}: grid {name} is not increasing")
    return Table(path, header, data)


class Tables:
    """The tables of one folder, checked against the kit and the ngspice that would rebuild them."""

    def __init__(self, folder=None, kit=None):
        self.folder = Path(folder) if folder else default_folder()
        self.kit = kit or Kit()
        self._loaded = {}

    def path(self, device, corner, temperature):
        return self.folder / table_name(device, corner, temperature)

    def expected(self, device, corner, temperature):
        return {
            "format": FORMAT,
            "device": device,
            "kit": self.kit.name,
            "library": CORNER_LIBRARY,
            "section": self.kit.section(corner),
            "corner": corner,
            "temperature": temperature,
            "models_sha256": self.kit.models_sha256,
            "ngspice": ngspice_version(),
            "width_um": WIDTH,
            "fingers": FINGERS,
            "grid": standard_grid(),
        }

    def get(self, device, corner, temperature):
        key = (device, corner, temperature)
        if key not in self._loaded:
            check_device(self.kit, device)
            expected = self.expected(device, corner, temperature)
            path = self.path(*key)
            table = read_table(path)
            for name, wanted in expected.items():
                found = table.header.get(name)
                if found != wanted:
                    shown = "the standard grid" if name == "grid" else repr(wanted)
                    raise TableError(f"{path}: header {name} is {str(found)[:60]}, expected {shown}")
            self._loaded[key] = table
        return self._loaded[key]

    def check(self, devices, corners, temperatures):
        return [self.get(device, corner, temperature)
                for device in devices for corner in corners for temperature in temperatures]


class Table:
    """One device at one corner and temperature; values are per um of width except vth and vdsat."""

    def __init__(self, path, header, data):
        self.path = Path(path)
        self.header = header
        self.data = data
        self.axes = tuple(np.asarray(header["grid"][name], dtype=float) for name in AXES)
        self.quantities = tuple(header["quantities"])
        self._values = {name: data[index] for index, name in enumerate(self.quantities)}

    def __repr__(self):
        return f"Table({self.path})"

    def stored(self, quantity, l_index, vgs_index, vds_index, vsb_index):
        return float(self.data[self._index(quantity), l_index, vgs_index, vds_index, vsb_index])

    def _index(self, quantity):
        if quantity not in self.quantities:
            raise TableError(f"{self.path} holds no {quantity}; it holds {', '.join(self.quantities)}")
        return self.quantities.index(quantity)

    def _stencil(self, axis, x):
        nodes = self.axes[axis]
        name = AXES[axis]
        x = np.asarray(x, dtype=float)
        span = 1e-9 * max(1.0, abs(nodes[-1]))
        outside = ~((x >= nodes[0] - span) & (x <= nodes[-1] + span))
        if np.any(outside):
            bad = x[outside].flat[0] if x.ndim else float(x)
            raise TableError(f"{self.path}: {name} = {bad:g} is outside the table's {nodes[0]:g} to {nodes[-1]:g}")
        size = min(4, len(nodes))
        start = np.clip(np.searchsorted(nodes, x) - size // 2, 0, len(nodes) - size)
        index = start[..., None] + np.arange(size)
        near = nodes[index]
        weights = np.ones(index.shape)
        for j in range(size):
            for k in range(size):
                if k != j:
                    weights[..., j] *= (x - near[..., k]) / (near[..., j] - near[..., k])
        return index, weights

    def lookup(self, quantity, l, vgs, vds, vsb):
        """quantity at L (um), VGS, VDS and VSB (V, magnitudes for the PMOS); arrays broadcast."""
        self._index(quantity)
        coordinates = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vgs, vds, vsb)))
        (i0, w0), (i1, w1), (i2, w2), (i3, w3) = (self._stencil(axis, value) for axis, value in enumerate(coordinates))
        values = self._values[quantity][i0[..., :, None, None, None], i1[..., None, :, None, None],
                                        i2[..., None, None, :, None], i3[..., None, None, None, :]]
        weights = np.einsum("...a,...b,...c,...d->...abcd", w0, w1, w2, w3)
        axes = (-4, -3, -2, -1)
        linear = np.sum(weights * values, axis=axes)
        # positive values span decades in weak inversion, so they are interpolated as logarithms
        positive = np.all(values > 0, axis=axes)
        logarithmic = np.exp(np.sum(weights * np.log(np.where(values > 0, values, 1.0)), axis=axes))
        result = np.where(positive, logarithmic, linear)
        return float(result) if result.ndim == 0 else result

    def point(self, l, vgs, vds, vsb):
        return {name: self.lookup(name, l, vgs, vds, vsb) for name in self.quantities}

    def gmid(self, gm_id, l, vds, vsb):
        """The device at gm/ID (1/V) for the given L, VDS and VSB, on the falling side of the gm/ID peak."""
        vgs = self.axes[1]
        ratio = self.lookup("gm", l, vgs, vds, vsb) / self.lookup("id", l, vgs, vds, vsb)
        peak = int(np.argmax(ratio))
        high, low = ratio[peak], ratio[-1]
        if not low <= gm_id <= high:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is outside {low:.3g} to {high:.3g} /V "
                             f"at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        above = np.nonzero(ratio[peak:] >= gm_id)[0]
        index = peak + int(above[-1])
        if ratio[index] == gm_id or index == len(vgs) - 1:
            found = float(vgs[index])
        else:
            def excess(value):
                return self.lookup("gm", l, value, vds, vsb) / self.lookup("id", l, value, vds, vsb) - gm_id
            found = brentq(excess, vgs[index], vgs[index + 1], xtol=1e-9)
        values = self.point(l, found, vds, vsb)
        return dict(values, vgs=found, gm_id=gm_id,
                    ft=values["gm"] / (2 * math.pi * values["cgg"]),
                    gm_gds=values["gm"] / values["gds"])


# sweep

def sweep_deck(kit, device, corner, temperature, vsb, grid):
    environment = Environment(loader=PackageLoader("namset"), undefined=StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("sweep.sp.j2").render(
        device=device, sign=DEVICES[device], library=kit.corner_library, section=kit.section(corner),
        temperature=temperature, vsb=vsb, lengths=grid["l"], width=WIDTH, fingers=FINGERS,
        vgs=VGS_SWEEP, vds_segments=VDS_SWEEPS, outputs=OUTPUTS)


def sweep_values(result):
    """Arrays of (quantity, L, VGS, VDS) from one job's raw files."""
    grid = standard_grid()
    sign = DEVICES[result.job.tag[0]]
    lengths = len(grid["l"])
    vgs = np.asarray(grid["vgs"])
    blocks = []
    for segment_index, segment in enumerate(VDS_SWEEPS):
        name = f"vds{segment_index}.raw"
        waves = result.plots[name]
        vds = np.asarray(sweep_points(*segment))
        expected = len(vgs) * len(vds)
        for probe in ("v(g)", "v(d)"):
            if probe not in waves or len(waves[probe]) != expected:
                raise SpiceError(f"{result.job.name}: {name} holds {len(waves.get(probe, []))} points of "
                                 f"{probe}, expected {expected}")
        gate = sign * waves["v(g)"].reshape(len(vds), len(vgs))
        drain = sign * waves["v(d)"].reshape(len(vds), len(vgs))
        if np.max(np.abs(gate - vgs[None, :])) > 1e-6 or np.max(np.abs(drain - vds[:, None])) > 1e-6:
            raise SpiceError(f"{result.job.name}: {name} was swept on another grid")
        found = {}
        for trace, wave in waves.items():
            match = OUTPUT_NAME.search(trace)
            if match:
                found[(int(match.group(1)), match.group(2))] = wave.reshape(len(vds), len(vgs)).T
        block = np.empty((len(QUANTITIES), lengths, len(vgs), len(vds)))
        for index in range(lengths):
            try:
                raw = {name: found[(index, name)] for name in OUTPUTS}
                overlap = result.printed[f"cgb{index}"]
            except KeyError as error:
                raise SpiceError(f"{result.job.name}: ngspice gave no {error.args[0]}") from None
            derived = {
                "id": raw["ids"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmb"],
                "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"] + overlap,
                "cgs": raw["cgs"] + raw["cgsol"],
                "cgd": raw["cgd"] + raw["cgdol"],
                "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
                "sid": raw["sid"], "sfl": raw["sfl"], "vth": raw["vth"], "vdsat": raw["vdss"],
            }
            for q_index, name in enumerate(QUANTITIES):
                values = derived[name]
                block[q_index, index] = values / WIDTH if name in PER_WIDTH else values
        blocks.append(block)
    return np.concatenate(blocks, axis=3)


def say(text):
    print(text, flush=True)


def build(devices, corners, temperatures, folder=None, kit=None, workers=None, progress=say, command=""):
    kit = kit or Kit()
    folder = Path(folder) if folder else default_folder()
    for device in devices:
        check_device(kit, device)
    sections = {corner: kit.section(corner) for corner in corners}
    version = ngspice_version()
    grid = standard_grid()
    keys = [(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    jobs = [Job(name=f"{device}-{corner}-{temperature_name(temperature)}-vsb{index}",
                deck=sweep_deck(kit, device, corner, temperature, vsb, grid),
                raws=tuple(f"vds{segment}.raw" for segment in range(len(VDS_SWEEPS))),
                tag=(device, corner, temperature, index))
            for device, corner, temperature in keys for index, vsb in enumerate(grid["vsb"])]

    def report(count, total, job):
        device, corner, temperature, index = job.tag
        progress(f"[{count}/{total}] {device} {corner} {temperature} C vsb {grid['vsb'][index]} V")

    runs = folder / ".runs"
    shutil.rmtree(runs, ignore_errors=True)
    partial = {}
    written = []
    workers = workers or os.cpu_count() or 1
    for job, values in batch(jobs, kit, runs, workers, report, reduce=sweep_values):
        device, corner, temperature, index = job.tag
        key = (device, corner, temperature)
        partial.setdefault(key, {})[index] = values
        if len(partial[key]) < len(grid["vsb"]):
            continue
        blocks = partial.pop(key)
        data = np.stack([blocks[index] for index in range(len(grid["vsb"]))], axis=-1)
        header = {
            "format": FORMAT, "device": device, "kit": kit.name, "library": CORNER_LIBRARY,
            "section": sections[corner], "corner": corner, "temperature": temperature,
            "models_sha256": kit.models_sha256, "ngspice": version, "width_um": WIDTH,
            "fingers": FINGERS, "grid": grid, "quantities": list(QUANTITIES), "units": QUANTITIES,
            "command": command,
        }
        path = write_table(folder / table_name(device, corner, temperature), header, data)
        written.append(path)
        progress(f"wrote {path} ({path.stat().st_size / 1e6:.1f} MB)")
    shutil.rmtree(runs, ignore_errors=True)
    return written


def slice_table(table, box, path, command=""):
    """A sub-box of a table, kept in the same format: box maps an axis to (low, high)."""
    picks = []
    grid = {}
    for axis, name in enumerate(AXES):
        nodes = table.axes[axis]
        low, high = box.get(name, (nodes[0], nodes[-1]))
        chosen = np.nonzero((nodes >= low - 1e-9) & (nodes <= high + 1e-9))[0]
        if len(chosen) == 0:
            raise TableError(f"{table.path}: no {name} point between {low:g} and {high:g}")
        picks.append(chosen)
        grid[name] = [table.header["grid"][name][index] for index in chosen]
    data = table.data[np.ix_(np.arange(len(table.quantities)), *picks)]
    header = dict(table.header, grid=grid, command=command)
    return write_table(path, header, data)
