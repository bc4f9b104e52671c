import bisect
import hashlib
import json
import math
import mmap
import os
import re
import shutil
import zipfile
import zlib
from pathlib import Path

import numpy as np
from jinja2 import Environment, PackageLoader, StrictUndefined

from .kit import CORNER_LIBRARY, Kit, KitError
from .spice import Job, SpiceError, batch, ngspice_version

FORMAT = "namset-table/2"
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
               "units", "shape", "logarithmic", "chunk_sha256", "command")

# stored as float32 in chunks of one L and one VSB, quantities that are positive over the
# whole table as their logarithm; the relative error against the float64 sweep stays below
# STORAGE_ERROR (float32 rounding of a logarithm down to -160). A quantity that changes sign
# is stored as it is, so a nonzero magnitude under float32's normal range is refused.
STORAGE_ERROR = 1e-5
SMALLEST = float(np.finfo(np.float32).tiny)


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


def solve(function, low, high, tolerance=1e-9, low_value=None, high_value=None, count=200):
    """Root of function between low and high, where it changes sign (Illinois false position)."""
    f_low = function(low) if low_value is None else low_value
    f_high = function(high) if high_value is None else high_value
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ValueError(f"no sign change between {low:g} and {high:g}")
    kept = 0
    previous = None
    for _ in range(count):
        x = (low * f_high - high * f_low) / (f_high - f_low)
        value = function(x)
        if value == 0 or high - low < tolerance or (previous is not None and abs(x - previous) < tolerance / 2):
            return x
        previous = x
        # the end that stays twice in a row has its value halved, so the bracket closes from both sides
        if (value > 0) == (f_high > 0):
            high, f_high = x, value
            if kept == -1:
                f_low /= 2
            kept = -1
        else:
            low, f_low = x, value
            if kept == 1:
                f_high /= 2
            kept = 1
    raise ValueError(f"no root to {tolerance:g} between {low:g} and {high:g} in {count} steps")


# storage

def chunk_name(l_index, vsb_index):
    return f"l{l_index}_vsb{vsb_index}"


def encode(chunk):
    """float32 chunk to bytes: integer differences along VGS, bytes grouped by significance, deflated."""
    words = np.ascontiguousarray(chunk, dtype=np.float32).view(np.uint32)
    steps = np.diff(words, axis=1, prepend=np.zeros_like(words[:, :1]))
    return zlib.compress(np.ascontiguousarray(steps.view(np.uint8).reshape(-1, 4).T).tobytes(), 6)


def decode(raw, shape):
    planes = np.frombuffer(zlib.decompress(raw), dtype=np.uint8).reshape(4, -1)
    steps = np.empty(planes.shape[1], dtype=np.uint32)
    for index, plane in enumerate(planes):
        steps.view(np.uint8).reshape(-1, 4)[:, index] = plane
    return np.cumsum(steps.reshape(shape), axis=1, dtype=np.uint32).view(np.float32)


def write_table(path, header, data):
    """data as (quantity, L, VGS, VDS, VSB) in float64, as the sweep gives it."""
    path = Path(path)
    data = np.asarray(data, dtype=np.float64)
    logarithmic = [name for index, name in enumerate(header.get("quantities", [])) if np.all(data[index] > 0)]
    header = dict(header, shape=list(data.shape), logarithmic=logarithmic, chunk_sha256={})
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")
    for index, name in enumerate(header["quantities"]):
        values = np.abs(data[index])
        if name not in logarithmic and np.any((values > 0) & (values < SMALLEST)):
            raise TableError(f"{path}: {name} changes sign and holds magnitudes down to "
                             f"{values[values > 0].min():.3g}, below float32's {SMALLEST:.3g}")
    stored = data.astype(np.float32)
    for index, name in enumerate(header["quantities"]):
        if name in logarithmic:
            stored[index] = np.log(data[index])
    members = {}
    for l_index in range(data.shape[1]):
        for vsb_index in range(data.shape[4]):
            raw = encode(stored[:, l_index, :, :, vsb_index])
            members[chunk_name(l_index, vsb_index)] = np.frombuffer(raw, dtype=np.uint8)
            header["chunk_sha256"][chunk_name(l_index, vsb_index)] = hashlib.sha256(raw).hexdigest()
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    try:
        with open(partial, "wb") as handle:
            np.savez(handle, header=np.array(json.dumps(header, sort_keys=True)), **members)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table (namset tables builds it)")
    try:
        archive = np.load(path, allow_pickle=False)
    except (zipfile.BadZipFile, zlib.error, ValueError, KeyError, EOFError, OSError) as error:
        raise TableError(f"{path}: truncated or garbled table ({error})") from None
    try:
        return checked_table(path, archive)
    except TableError:
        archive.close()
        raise


def checked_table(path, archive):
    try:
        text = str(archive["header"])
        chunks = [name for name in archive.files if name != "header"]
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
        raise TableError(f"{path}: format {header['format']!r}, expected {FORMAT!r} (namset tables rebuilds it)")
    grid = header["grid"]
    try:
        shape = [len(header["quantities"])] + [len(grid[name]) for name in AXES]
    except (KeyError, TypeError):
        raise TableError(f"{path}: header grid lacks one of {', '.join(AXES)}") from None
    if header["shape"] != shape:
        raise TableError(f"{path}: header shape {header['shape']} does not match its grid {shape}")
    names = {chunk_name(l_index, vsb_index) for l_index in range(shape[1]) for vsb_index in range(shape[4])}
    if set(chunks) != names or set(header["chunk_sha256"]) != names:
        raise TableError(f"{path}: truncated or garbled table (its chunks do not match the grid {shape})")
    for name in chunks:
        check_chunk(path, header, name, read_chunk(path, archive, name))
    for name in AXES:
        nodes = np.asarray(grid[name], dtype=float)
        if len(nodes) > 1 and np.any(np.diff(nodes) <= 0):
            raise TableError(f"{path}: grid {name} is not increasing")
    return Table(path, header, archive=archive)


def read_chunk(path, archive, name):
    """The bytes of one member, read past its .npy header without parsing it (a uint8 vector)."""
    try:
        raw = archive.zip.read(f"{name}.npy")
    except (zipfile.BadZipFile, zlib.error, ValueError, KeyError, EOFError, OSError) as error:
        raise TableError(f"{path}: truncated or garbled table ({error})") from None
    if raw[:6] != b"\x93NUMPY" or len(raw) < 12:
        raise TableError(f"{path}: truncated or garbled table (member {name} is not an array)")
    size = 2 if raw[6] == 1 else 4
    return raw[8 + size + int.from_bytes(raw[8:8 + size], "little"):]


def check_chunk(path, header, name, raw):
    if hashlib.sha256(raw).hexdigest() != header["chunk_sha256"][name]:
        raise TableError(f"{path}: data do not match the header's checksum (chunk {name})")
    return raw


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
    """One device at one corner and temperature; values are per um of width except vth and vdsat.

    The values sit in a (L, VSB, quantity, VGS, VDS) float32 store whose chunks of one L and
    one VSB are decoded when a lookup first reaches them, so a solver that reads a few lengths
    holds only those in memory. A table made from a dense array (tests) is decoded at once."""

    def __init__(self, path, header, data=None, archive=None):
        self.path = Path(path)
        self.header = header
        self.axes = tuple(np.asarray(header["grid"][name], dtype=float) for name in AXES)
        self._nodes = tuple(axis.tolist() for axis in self.axes)
        self._axis_data = tuple(self._bounds(axis) for axis in range(len(AXES)))
        self._recent = {}
        self._blocks = set()
        self.quantities = tuple(header["quantities"])
        self.logarithmic = frozenset(header.get("logarithmic", ()))
        self._log = np.array([name in self.logarithmic for name in self.quantities])
        count = (len(self.quantities),)
        size = tuple(len(axis) for axis in self.axes)
        self._chunk_shape = count + size[1:3]
        # an anonymous mapping is not resident until written, so undecoded chunks cost no memory;
        # np.zeros may take the memory from the heap and clear all of it
        shape = (size[0], size[3]) + self._chunk_shape
        self._store = np.frombuffer(mmap.mmap(-1, max(1, math.prod(shape)) * 4), dtype=np.float32,
                                    count=math.prod(shape)).reshape(shape)
        self._ready = np.zeros((size[0], size[3]), dtype=bool)
        self._archive = archive
        if data is not None:
            data = np.asarray(data, dtype=np.float64)
            if list(data.shape) != list(count + size):
                raise TableError(f"{self.path}: data of shape {list(data.shape)} do not match the grid "
                                 f"{list(count + size)}")
            values = np.where(self._log[:, None, None, None, None], np.log(np.where(data > 0, data, 1.0)), data)
            self._store[...] = np.transpose(values, (1, 4, 0, 2, 3))
            self._ready[...] = True

    def __repr__(self):
        return f"Table({self.path})"

    def _decode(self, l_index, vsb_index):
        name = chunk_name(l_index, vsb_index)
        raw = check_chunk(self.path, self.header, name, read_chunk(self.path, self._archive, name))
        try:
            self._store[l_index, vsb_index] = decode(raw, self._chunk_shape)
        except (zlib.error, ValueError) as error:
            raise TableError(f"{self.path}: garbled chunk {chunk_name(l_index, vsb_index)} ({error})") from None
        self._ready[l_index, vsb_index] = True

    def _need(self, l_slice, vsb_slice):
        key = (l_slice.start, l_slice.stop, vsb_slice.start, vsb_slice.stop)
        if key in self._blocks:
            return
        block = self._ready[l_slice, vsb_slice]
        if not block.all():
            for l_index, vsb_index in zip(*np.nonzero(~block)):
                self._decode(l_slice.start + int(l_index), vsb_slice.start + int(vsb_index))
        self._blocks.add(key)

    @property
    def data(self):
        """Every value as (quantity, L, VGS, VDS, VSB) in float64."""
        self._need(slice(0, len(self.axes[0])), slice(0, len(self.axes[3])))
        values = np.transpose(self._store, (2, 0, 3, 4, 1)).astype(np.float64)
        values[self._log] = np.exp(values[self._log])
        return values

    def stored(self, quantity, l_index, vgs_index, vds_index, vsb_index):
        index = self._index(quantity)
        self._need(slice(l_index, l_index + 1), slice(vsb_index, vsb_index + 1))
        value = float(self._store[l_index, vsb_index, index, vgs_index, vds_index])
        return math.exp(value) if self._log[index] else value

    def _index(self, quantity):
        if quantity not in self.quantities:
            raise TableError(f"{self.path} holds no {quantity}; it holds {', '.join(self.quantities)}")
        return self.quantities.index(quantity)

    def _outside(self, axis, value):
        nodes = self.axes[axis]
        return TableError(f"{self.path}: {AXES[axis]} = {value:g} is outside the table's {nodes[0]:g} to {nodes[-1]:g}")

    def _bounds(self, axis):
        """Per axis: its nodes, the range a lookup may take, and each stencil's nodes and denominators."""
        nodes = self._nodes[axis]
        span = 1e-9 * max(1.0, abs(nodes[-1]))
        size = min(4, len(nodes))
        stencils = []
        for start in range(len(nodes) - size + 1):
            near = nodes[start:start + size]
            stencils.append((near, [math.prod(near[j] - near[k] for k in range(size) if k != j) for j in range(size)]))
        return nodes, nodes[0] - span, nodes[-1] + span, size, stencils

    def _start(self, axis, x):
        """First node of the cubic stencil around a scalar x, and its Lagrange weights."""
        # a solver holds L, VDS and VSB while it searches VGS, so recent stencils are kept
        key = (axis, x)
        found = self._recent.get(key)
        if found is None:
            if len(self._recent) > 4096:
                self._recent.clear()
            found = self._recent[key] = self._weights(axis, x)
        return found

    def _weights(self, axis, x):
        nodes, low, high, size, stencils = self._axis_data[axis]
        if not low <= x <= high:
            raise self._outside(axis, x)
        start = min(max(bisect.bisect_left(nodes, x) - size // 2, 0), len(nodes) - size)
        near, denominators = stencils[start]
        if size == 4:
            d0, d1, d2, d3 = x - near[0], x - near[1], x - near[2], x - near[3]
            low_pair, high_pair = d0 * d1, d2 * d3
            return start, np.array((d1 * high_pair / denominators[0], d0 * high_pair / denominators[1],
                                    low_pair * d3 / denominators[2], low_pair * d2 / denominators[3]))
        return start, np.array([math.prod(x - near[k] for k in range(size) if k != j) / denominators[j]
                                for j in range(size)])

    def _stencil(self, axis, x):
        nodes = self.axes[axis]
        x = np.asarray(x, dtype=float)
        span = 1e-9 * max(1.0, abs(nodes[-1]))
        outside = ~((x >= nodes[0] - span) & (x <= nodes[-1] + span))
        if np.any(outside):
            raise self._outside(axis, x[outside].flat[0] if x.ndim else float(x))
        size = min(4, len(nodes))
        start = np.clip(np.searchsorted(nodes, x) - size // 2, 0, len(nodes) - size)
        index = start[..., None] + np.arange(size)
        near = nodes[index]
        weights = np.ones(index.shape)
        for j in range(size):
            for k in range(size):
                if k != j:
                    weights[..., j] *= (x - near[..., k]) / (near[..., j] - near[..., k])
        return start, weights

    def _combine(self, values, log, weights):
        """values (..., L, VSB, VGS, VDS) of a stencil, weighted per axis."""
        values = values.astype(np.float64)
        linear = self._weigh(values, weights)
        if log:
            return np.exp(linear)
        # positive values span decades in weak inversion, so they are interpolated as logarithms
        positive = np.all(values > 0, axis=(-4, -3, -2, -1))
        logarithmic = np.exp(self._weigh(np.log(np.where(values > 0, values, 1.0)), weights))
        return np.where(positive, logarithmic, linear)

    @staticmethod
    def _weigh(values, weights):
        w_l, w_vgs, w_vds, w_vsb = weights
        values = np.sum(values * w_vds[..., None, None, None, :], axis=-1)
        values = np.sum(values * w_vgs[..., None, None, :], axis=-1)
        values = np.sum(values * w_vsb[..., None, :], axis=-1)
        return np.sum(values * w_l, axis=-1)

    def lookup(self, quantity, l, vgs, vds, vsb):
        """quantity at L (um), VGS, VDS and VSB (V, magnitudes for the PMOS); arrays broadcast."""
        index = self._index(quantity)
        log = bool(self._log[index])
        if all(isinstance(value, (float, int)) or np.ndim(value) == 0 for value in (l, vgs, vds, vsb)):
            l_start, w_l = self._start(0, float(l))
            vgs_start, w_vgs = self._start(1, float(vgs))
            vds_start, w_vds = self._start(2, float(vds))
            vsb_start, w_vsb = self._start(3, float(vsb))
            rows = slice(l_start, l_start + len(w_l))
            bodies = slice(vsb_start, vsb_start + len(w_vsb))
            self._need(rows, bodies)
            values = self._store[rows, bodies, index, vgs_start:vgs_start + len(w_vgs), vds_start:vds_start + len(w_vds)]
            return self._scalar(values, log, (w_l, w_vgs, w_vds, w_vsb))
        coordinates = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l, vgs, vds, vsb)))
        starts, weights = zip(*(self._stencil(axis, value) for axis, value in enumerate(coordinates)))
        sizes = [weight.shape[-1] for weight in weights]
        for l_start in np.unique(starts[0]):
            for vsb_start in np.unique(starts[3]):
                self._need(slice(int(l_start), int(l_start) + sizes[0]), slice(int(vsb_start), int(vsb_start) + sizes[3]))
        ranges = [start[..., None] + np.arange(size) for start, size in zip(starts, sizes)]
        values = self._store[ranges[0][..., :, None, None, None], ranges[3][..., None, :, None, None], index,
                             ranges[1][..., None, None, :, None], ranges[2][..., None, None, None, :]]
        result = self._combine(values, log, weights)
        return float(result) if result.ndim == 0 else result

    @staticmethod
    def _scalar(values, log, weights):
        """One stencil (L, VSB, VGS, VDS) to one value."""
        w_l, w_vgs, w_vds, w_vsb = weights
        if not log:
            values = values.astype(np.float64)
            if np.all(values > 0):
                values, log = np.log(values), True
        result = w_l @ (values @ w_vds @ w_vgs) @ w_vsb
        return math.exp(result) if log else float(result)

    def point(self, l, vgs, vds, vsb):
        """Every quantity at one bias, from one stencil."""
        if any(np.ndim(value) for value in (l, vgs, vds, vsb)):
            return {name: self.lookup(name, l, vgs, vds, vsb) for name in self.quantities}
        starts, weights = zip(*(self._start(axis, float(value)) for axis, value in enumerate((l, vgs, vds, vsb))))
        size = [len(weight) for weight in weights]
        rows = slice(starts[0], starts[0] + size[0])
        bodies = slice(starts[3], starts[3] + size[3])
        self._need(rows, bodies)
        block = self._store[rows, bodies, :, starts[1]:starts[1] + size[1], starts[2]:starts[2] + size[2]]
        w_l, w_vgs, w_vds, w_vsb = weights
        values = block.astype(np.float64)
        log = self._log | np.all(values > 0, axis=(0, 1, 3, 4))
        turned = log & ~self._log
        if turned.any():
            values[:, :, turned] = np.log(values[:, :, turned])
        result = w_vsb @ (w_l @ (values @ w_vds @ w_vgs).transpose(1, 0, 2))
        result = np.where(log, np.exp(np.where(log, result, 0.0)), result)
        return dict(zip(self.quantities, result.tolist()))

    def points(self, l, vgs, vds, vsb):
        """Every quantity at many biases (equal-length arrays) in one call, as arrays."""
        coordinates = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (l, vgs, vds, vsb)))
        starts, weights = zip(*(self._stencil(axis, value) for axis, value in enumerate(coordinates)))
        sizes = [weight.shape[-1] for weight in weights]
        for l_start, vsb_start in set(zip(starts[0].ravel().tolist(), starts[3].ravel().tolist())):
            self._need(slice(l_start, l_start + sizes[0]), slice(vsb_start, vsb_start + sizes[3]))
        ranges = [start[..., None] + np.arange(size) for start, size in zip(starts, sizes)]
        values = self._store[ranges[0][..., :, None, None, None], ranges[3][..., None, :, None, None], :,
                             ranges[1][..., None, None, :, None], ranges[2][..., None, None, None, :]]
        values = np.moveaxis(values, -1, 0).astype(np.float64)
        stored = self._log.reshape((-1,) + (1,) * (values.ndim - 1))
        log = stored[..., 0, 0, 0, 0] | np.all(values > 0, axis=(-4, -3, -2, -1))
        linear = self._weigh(values, weights)
        logarithms = np.where(stored, values, np.log(np.where(values > 0, values, 1.0)))
        result = np.where(log, np.exp(self._weigh(logarithms, weights)), linear)
        return dict(zip(self.quantities, result))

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
            found = solve(excess, float(vgs[index]), float(vgs[index + 1]), tolerance=1e-11)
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
