"""gm/ID tables of the lv MOS devices: the builder, which runs one ngspice process per MOS corner, and the look-up."""

import argparse
import hashlib
import json
import math
import os
import sys
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flugmid import FlugmidError, ngspice, sizes
from flugmid.kit import load_kit

FORMAT = "flugmid gm/ID table 2"
DEFAULT_KIT = "ihp-sg13g2"
DEFAULT_FOLDER = "build/gmid"
DEFAULT_SIZES = "specs/osi_lna_sizes.yaml"

# grid
TEMPERATURES_C = (-40.0, 27.0, 85.0)
LENGTHS_UM = (0.13, 0.18, 0.26, 0.5, 1.0, 2.0, 3.0)
VGS_STEP_V = 0.005
VGS_MAX_V = 1.32
VDS_STEP_V = 0.1
VDS_RANGE_V = (0.1, 1.3)
VSB_V = (0.0, 0.2, 0.4, 0.6)
# The kit's model gives each finger a fixed overlap and its own drain junction
# geometry, so the tabulated device has many fingers of 2 um, like the input pair's.
WIDTH_UM = 40.0
FINGERS = 20
AXES = ("device", "temperature_c", "length_um", "vsb_v", "vds_v", "vgs_v")

# Stored per unit drawn width, each from the OSDI operating-point values named.
# The model has no gate-bulk overlap value, so cgb_w is the intrinsic part only.
# sid is the white channel noise of the drain current, flicker left out.
STORED = {
    "id_w": ("ids",),
    "gm_w": ("gm",),
    "gds_w": ("gds",),
    "gmb_w": ("gmb",),
    "cgs_w": ("cgs", "cgsol"),
    "cgd_w": ("cgd", "cgdol"),
    "cgb_w": ("cgb",),
    "cjd_w": ("cjd",),
    "cjs_w": ("cjs",),
    "sid_w": ("sid",),
}
LOG_SCALE = ("id_w", "gm_w", "gds_w", "gmb_w", "sid_w")

QUANTITIES = {
    "vgs": "V",
    "id_w": "A/m",
    "gm_w": "S/m",
    "gds_w": "S/m",
    "gmb_w": "S/m",
    "cgs_w": "F/m",
    "cgd_w": "F/m",
    "cgb_w": "F/m",
    "cgg_w": "F/m",
    "cjd_w": "F/m",
    "cjs_w": "F/m",
    "sid_w": "A2/Hz/m",
    "gm_id": "S/A",
    "gm_gds": "V/V",
    "ft": "Hz",
}

# the PMOS is tabulated with every bias mirrored, so its axes are magnitudes
LABELS = {"nmos": ("VGS", "VDS", "VSB"), "pmos": ("VSG", "VSD", "VBS")}

# grid values are matched to this, in their own unit
GRID_MATCH = 1e-6


def _axis(start, stop, step):
    count = round((stop - start) / step) + 1
    return tuple(round(start + index * step, 9) for index in range(count))


VGS_V = _axis(0.0, VGS_MAX_V, VGS_STEP_V)
VDS_V = _axis(*VDS_RANGE_V, VDS_STEP_V)


def _kit(name):
    kit = load_kit(name)
    if not hasattr(kit, "MOS_MODEL_FILES"):
        raise FlugmidError(f"kit {name!r} has no gm/ID tables")
    return kit


def corners(kit):
    return tuple(section.removeprefix("mos_") for section in kit.CORNER_SECTIONS["mos"])


def table_path(folder, kit_name, corner):
    return Path(folder) / f"{kit_name}_{corner}.npz"


def model_checksums(kit):
    root = kit.pdk_root()
    checksums = {}
    for name in kit.MOS_MODEL_FILES:
        try:
            checksums[name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
        except OSError as error:
            raise FlugmidError(f"{root / name}: cannot be read ({error.strerror})") from None
    return checksums


def table_lengths(sizes_path, kit):
    """The standard lengths and every MOS length of the sizes file, in um."""
    block_sizes = sizes.load(sizes_path)
    if block_sizes.kit is not kit:
        raise FlugmidError(f"{sizes_path}: kit: {block_sizes.kit.NAME!r} differs from {kit.NAME!r}")
    used = {device.l for device in block_sizes.devices.values() if device.kind == "mos"}
    return tuple(sorted({round(length, 6) for length in (*LENGTHS_UM, *used)}))


# builder
def _instance(kit, device, index):
    return f"x{'p' if device == kit.PMOS else 'n'}{index}"


def _operating_value(kit, device, index, value):
    return f"@n.{_instance(kit, device, index)}.{kit.MOS_OSDI_INSTANCE[device]}[{value}]"


def _raw_vector(kit, device, index, value):
    # the raw file names a device current i(...)
    name = _operating_value(kit, device, index, value)
    return f"i({name})" if value == "ids" else name


def _raw_name(temperature_index, vsb_index):
    return f"t{temperature_index}_b{vsb_index}.raw"


def deck(kit, corner, lengths):
    library = kit.corner_library("mos")
    lines = [f"* gm/ID table of the {kit.NAME} lv MOS, corner {corner}",
             f".lib {library} mos_{corner}",
             "",
             "* the sources drive the NMOS; the PMOS sees every bias inverted",
             "vgs g 0 0",
             "vds d 0 0",
             "vb b 0 0",
             "eg gp 0 g 0 -1",
             "ed dp 0 d 0 -1",
             "eb bp 0 b 0 -1",
             ""]
    width = f"w={WIDTH_UM:g}u ng={FINGERS}"
    for index, length in enumerate(lengths):
        lines.append(f"{_instance(kit, kit.NMOS, index)} d g 0 b {kit.NMOS} {width} l={length:g}u")
        lines.append(f"{_instance(kit, kit.PMOS, index)} dp gp 0 bp {kit.PMOS} {width} l={length:g}u")

    saves = ["v(d)", "v(b)"]
    for index in range(len(lengths)):
        for device in kit.MOS_MODELS:
            for parts in STORED.values():
                saves += [_operating_value(kit, device, index, part) for part in parts]

    sweep = (f"dc vgs 0 {VGS_MAX_V:g} {VGS_STEP_V:g} "
             f"vds {VDS_V[0]:g} {VDS_V[-1]:g} {VDS_STEP_V:g}")
    lines += ["", ".control", "save " + " ".join(dict.fromkeys(saves))]
    for temperature_index, temperature in enumerate(TEMPERATURES_C):
        lines.append(f"option temp={temperature:g}")
        for vsb_index, vsb in enumerate(VSB_V):
            lines += [f"alter vb dc={-vsb:g}", sweep, f"write {_raw_name(temperature_index, vsb_index)}",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of a binary ngspice raw file of real data, and the simulator line of its header."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise FlugmidError(f"{path}: cannot be read ({error.strerror})") from None

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise FlugmidError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise FlugmidError(f"{path}: garbled raw file header") from None
    if fields.get("Flags", "").strip() != "real":
        raise FlugmidError(f"{path}: flags {fields.get('Flags', '').strip()!r}, not real")

    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise FlugmidError(f"{path}: {values.size} values where {count} vectors of {points} points need"
                           f" {count * points}")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}, fields.get("Command", "").strip()


def _fill(arrays, vectors, path, kit, lengths, temperature_index, vsb_index):
    shape = (len(VDS_V), len(VGS_V))
    try:
        sweep = vectors["v(v-sweep)"].reshape(shape)
        drain = vectors["v(d)"].reshape(shape)
        bulk = vectors["v(b)"]
    except (KeyError, ValueError):
        raise FlugmidError(f"{path}: the sweep is not {shape[0]} drain steps of {shape[1]} gate steps") from None
    if not (np.allclose(sweep, VGS_V, atol=1e-9) and np.allclose(drain.T, VDS_V, atol=1e-9)
            and np.allclose(bulk, -VSB_V[vsb_index], atol=1e-9)):
        raise FlugmidError(f"{path}: the swept voltages differ from the table's grid")

    width = WIDTH_UM * 1e-6
    for device_index, device in enumerate(kit.MOS_MODELS):
        for length_index in range(len(lengths)):
            for name, parts in STORED.items():
                total = np.zeros(shape)
                for part in parts:
                    vector = _raw_vector(kit, device, length_index, part)
                    # the raw file writes a value without a unit, such as sid, as a voltage
                    if vector not in vectors and f"v({vector})" in vectors:
                        vector = f"v({vector})"
                    if vector not in vectors:
                        raise FlugmidError(f"{path}: no vector {vector}")
                    total += vectors[vector].reshape(shape)
                arrays[name][device_index, temperature_index, length_index, vsb_index] = total / width


def build_corner(kit, corner, lengths, folder):
    """Run one corner's deck in its own folder; returns the header and the arrays of its table."""
    text = deck(kit, corner, lengths)
    try:
        ngspice.run(text, folder)
    except ngspice.SimulationError as error:
        raise FlugmidError(f"corner {corner}: {error}") from None

    shape = (len(kit.MOS_MODELS), len(TEMPERATURES_C), len(lengths), len(VSB_V), len(VDS_V), len(VGS_V))
    arrays = {name: np.empty(shape, dtype="<f4") for name in STORED}
    simulator = ""
    for temperature_index in range(len(TEMPERATURES_C)):
        for vsb_index in range(len(VSB_V)):
            path = Path(folder) / _raw_name(temperature_index, vsb_index)
            vectors, simulator = read_raw(path)
            _fill(arrays, vectors, path, kit, lengths, temperature_index, vsb_index)
            path.unlink()

    for name, array in arrays.items():
        if not np.isfinite(array).all():
            raise FlugmidError(f"corner {corner}: {name} is not finite everywhere")

    header = {
        "format": FORMAT,
        "kit": kit.NAME,
        "corner": corner,
        "library": f"{kit.MODEL_FOLDER}/{kit.CORNER_LIBRARIES['mos']} mos_{corner}",
        "models": model_checksums(kit),
        "simulator": simulator,
        "devices": list(kit.MOS_MODELS),
        "width_um": WIDTH_UM,
        "fingers": FINGERS,
        "order": list(AXES),
        "axes": {"temperature_c": list(TEMPERATURES_C), "length_um": list(lengths), "vsb_v": list(VSB_V),
                 "vds_v": list(VDS_V), "vgs_v": list(VGS_V)},
        "pmos": "VSG, VSD and VBS, so every axis is a magnitude",
        "units": {name: QUANTITIES[name] for name in STORED},
        "sources": {name: list(parts) for name, parts in STORED.items()},
        "checksums": {name: _checksum(array) for name, array in arrays.items()},
        "deck": text,
    }
    return header, arrays


def _checksum(array):
    return hashlib.sha256(np.ascontiguousarray(array, dtype="<f4").tobytes()).hexdigest()


def save(path, header, arrays):
    """Write a table; a half-written file never takes the table's name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("wb") as stream:
        np.savez(stream, header=np.array(json.dumps(header)), **arrays)
    os.replace(partial, path)


def build(folder=DEFAULT_FOLDER, sizes_path=DEFAULT_SIZES, jobs=None, kit_name=DEFAULT_KIT):
    """Build one table per MOS corner, the corners side by side; returns their paths."""
    kit = _kit(kit_name)
    lengths = table_lengths(sizes_path, kit)
    names = corners(kit)
    if jobs is None:
        jobs = len(os.sched_getaffinity(0))
    jobs = max(1, min(jobs, len(names)))

    def one(corner):
        header, arrays = build_corner(kit, corner, lengths, Path(folder) / "work" / corner)
        path = table_path(folder, kit.NAME, corner)
        save(path, header, arrays)
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, corner) for corner in names]
    problems = []
    paths = []
    for future in futures:
        try:
            paths.append(future.result())
        except FlugmidError as error:
            problems += error.lines
    if problems:
        raise FlugmidError(*problems)
    return paths


# reading
def _problem(path, text):
    return FlugmidError(f"{path}: {text}; run make tables")


def _check_table(path, header, arrays, kit_name, corner):
    if not isinstance(header, dict) or header.get("format") != FORMAT:
        raise _problem(path, "not a gm/ID table of this flugmid")
    if header.get("kit") != kit_name or header.get("corner") != corner:
        raise _problem(path, f"holds {header.get('kit')!r} corner {header.get('corner')!r},"
                             f" not {kit_name!r} corner {corner!r}")
    try:
        axes = [header["devices"]] + [header["axes"][name] for name in AXES[1:]]
        shape = tuple(len(axis) for axis in axes)
        checksums = dict(header["checksums"])
        models = dict(header["models"])
        width = float(header["width_um"])
    except (KeyError, TypeError, ValueError):
        raise _problem(path, "garbled header") from None
    for name, axis in zip(AXES[1:], axes[1:]):
        if not all(isinstance(value, (int, float)) for value in axis) or len(axis) < 2 \
                or any(b <= a for a, b in zip(axis, axis[1:])):
            raise _problem(path, f"garbled header (axis {name})")
    if width <= 0:
        raise _problem(path, "garbled header (width_um)")
    for name, array in arrays.items():
        if array.dtype != np.dtype("<f4") or array.shape != shape:
            raise _problem(path, f"{name} has shape {array.shape}, not {shape}")
        if checksums.get(name) != _checksum(array):
            raise _problem(path, f"{name} does not match its checksum")

    installed = model_checksums(_kit(kit_name))
    changed = sorted(name for name in installed.keys() | models.keys() if models.get(name) != installed.get(name))
    if changed:
        raise _problem(path, f"was built from other model files than the kit's {', '.join(changed)}")


def load(path, kit_name, corner):
    """Read a table and check it against its checksums and the kit's model files."""
    path = Path(path)
    if not path.is_file():
        raise FlugmidError(f"{path}: no such table; run make tables")
    try:
        with np.load(path, allow_pickle=False) as archive:
            header = json.loads(str(archive["header"][()]))
            arrays = {name: archive[name] for name in STORED}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise _problem(path, f"truncated or garbled ({str(error)[:120]})") from None
    _check_table(path, header, arrays, kit_name, corner)
    return Table(header, arrays)


# tables read in this process, by path, with the file's time and size when read
_LOADED = {}


def open_table(kit_name, corner, folder=DEFAULT_FOLDER):
    kit = _kit(kit_name)
    known = corners(kit)
    if corner not in known:
        raise FlugmidError(f"corner {corner!r} is not a MOS corner of {kit.NAME} (known: {', '.join(known)})")
    path = table_path(folder, kit.NAME, corner)
    if not path.is_file():
        raise FlugmidError(f"{path}: no such table; run make tables")
    stamp = path.stat()
    key = str(path.resolve())
    seen = (stamp.st_mtime_ns, stamp.st_size)
    if key not in _LOADED or _LOADED[key][0] != seen:
        _LOADED[key] = (seen, load(path, kit.NAME, corner))
    return _LOADED[key][1]


def lookup(names, device, corner, temp, length, vds, vsb, gm_id=None, vgs=None, kit=DEFAULT_KIT,
           folder=DEFAULT_FOLDER):
    """Quantities of one device at one bias, by gm/ID or by VGS; see Table.lookup."""
    return open_table(kit, corner, folder).lookup(names, device, temp, length, vds, vsb, gm_id=gm_id, vgs=vgs)


# look-up
def _show(value):
    return f"{value:.6g}"


def _grid_index(label, value, axis, unit):
    """Index of a value that must be one of the grid's."""
    for index, point in enumerate(axis):
        if abs(value - point) <= GRID_MATCH:
            return index
    if value < axis[0]:
        raise FlugmidError(f"{label} = {_show(value)} {unit} is below the table's least {_show(axis[0])} {unit}")
    if value > axis[-1]:
        raise FlugmidError(f"{label} = {_show(value)} {unit} is above the table's greatest {_show(axis[-1])} {unit}")
    grid = ", ".join(_show(point) for point in axis)
    raise FlugmidError(f"{label} = {_show(value)} {unit} is not on the table's grid ({grid} {unit});"
                       " the look-up takes grid values only")


def _neighbours(label, value, axis, unit):
    """(index, share) of the grid values around a value."""
    if value < axis[0] - GRID_MATCH:
        raise FlugmidError(f"{label} = {_show(value)} {unit} is below the table's least {_show(axis[0])} {unit}")
    if value > axis[-1] + GRID_MATCH:
        raise FlugmidError(f"{label} = {_show(value)} {unit} is above the table's greatest {_show(axis[-1])} {unit}")
    for index, point in enumerate(axis):
        if abs(value - point) <= GRID_MATCH:
            return [(index, 1.0)]
    upper = int(np.searchsorted(axis, value))
    share = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return [(upper - 1, 1.0 - share), (upper, share)]


def branch(curve):
    """First and last index of the falling part of a gm/ID curve, from its peak up."""
    peak = int(np.argmax(curve))
    end = peak
    while end + 1 < len(curve) and curve[end + 1] < curve[end]:
        end += 1
    return peak, end


def _at(axis, curve, value, log):
    """A curve at one value of its axis, linear or on a log scale between the two grid points around it."""
    upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
    share = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    low, high = curve[upper - 1], curve[upper]
    if log and low > 0 and high > 0:
        return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return low + share * (high - low)


def _mix(shares, values, log):
    """Values of the neighbouring VDS and VSB grid points, weighted; geometric where the scale is log."""
    if log and all(value > 0 for value in values):
        return math.exp(sum(share * math.log(value) for share, value in zip(shares, values)))
    return sum(share * value for share, value in zip(shares, values))


class Table:
    """One corner's table, as read from its file."""

    def __init__(self, header, arrays):
        self.header = header
        self.corner = header["corner"]
        self.devices = tuple(header["devices"])
        self.axes = {name: np.array(header["axes"][name], dtype=float) for name in AXES[1:]}
        self.arrays = arrays

    def curves(self, device_index, temperature_index, length_index, vsb_index, vds_index):
        """Every stored quantity of one grid point along VGS."""
        where = (device_index, temperature_index, length_index, vsb_index, vds_index)
        return {name: self.arrays[name][where].astype(float) for name in STORED}

    def lookup(self, names, device, temp, length, vds, vsb, gm_id=None, vgs=None):
        """The named quantities, per unit width in SI units, at gm/ID or at VGS.

        Temperature and L must be grid values. VDS and VSB are interpolated between their grid values,
        currents and conductances on a log scale, and every point lies on the falling gm/ID branch.
        """
        unknown = [name for name in names if name not in QUANTITIES]
        if unknown:
            raise FlugmidError(f"unknown quantity {', '.join(map(repr, unknown))}"
                               f" (known: {', '.join(QUANTITIES)})")
        if (gm_id is None) == (vgs is None):
            raise FlugmidError("give exactly one of gm/ID and VGS")
        for label, value in (("temperature", temp), ("L", length), ("VDS", vds), ("VSB", vsb),
                             ("gm/ID", gm_id), ("VGS", vgs)):
            if value is not None and not math.isfinite(value):
                raise FlugmidError(f"{label} = {value} is not a number")
        if device not in self.devices:
            raise FlugmidError(f"device {device!r} is not in the table (known: {', '.join(self.devices)})")

        device_index = self.devices.index(device)
        gate, drain, bulk = LABELS["pmos" if device.endswith("pmos") else "nmos"]
        temperature_index = _grid_index("temperature", temp, self.axes["temperature_c"], "C")
        length_index = _grid_index("L", length, self.axes["length_um"], "um")
        points = []
        for vsb_index, vsb_share in _neighbours(bulk, vsb, self.axes["vsb_v"], "V"):
            for vds_index, vds_share in _neighbours(drain, vds, self.axes["vds_v"], "V"):
                where = (f"{device} at {self.corner}, {_show(temp)} C, L = {_show(length)} um,"
                         f" {drain} = {_show(self.axes['vds_v'][vds_index])} V,"
                         f" {bulk} = {_show(self.axes['vsb_v'][vsb_index])} V")
                curves = self.curves(device_index, temperature_index, length_index, vsb_index, vds_index)
                points.append(_Point(vsb_share * vds_share, where, curves))

        axis = self.axes["vgs_v"]
        if gm_id is not None:
            lowest = min(points, key=lambda point: point.ratio[point.peak])
            if gm_id > lowest.ratio[lowest.peak]:
                raise FlugmidError(f"gm/ID = {_show(gm_id)} S/A is above the peak"
                                   f" {_show(lowest.ratio[lowest.peak])} S/A of {lowest.where}")
            highest = max(points, key=lambda point: point.ratio[point.end])
            if gm_id < highest.ratio[highest.end]:
                raise FlugmidError(f"gm/ID = {_show(gm_id)} S/A is below {_show(highest.ratio[highest.end])} S/A,"
                                   f" the least on the table at {gate} = {_show(axis[highest.end])} V,"
                                   f" of {highest.where}")
        else:
            latest = max(points, key=lambda point: axis[point.peak])
            if vgs < axis[latest.peak] - GRID_MATCH:
                raise FlugmidError(f"{gate} = {_show(vgs)} V is below {_show(axis[latest.peak])} V, where gm/ID"
                                   f" peaks for {latest.where}")
            earliest = min(points, key=lambda point: axis[point.end])
            if vgs > axis[earliest.end] + GRID_MATCH:
                end = "greatest on the table" if earliest.end == len(axis) - 1 else "end of the falling gm/ID"
                raise FlugmidError(f"{gate} = {_show(vgs)} V is above {_show(axis[earliest.end])} V, the {end},"
                                   f" for {earliest.where}")

        stored = {name: [] for name in ("vgs", *STORED)}
        for point in points:
            gate_voltage = vgs if gm_id is None else point.gate(axis, gm_id)
            gate_voltage = min(max(gate_voltage, axis[point.peak]), axis[point.end])
            stored["vgs"].append(gate_voltage)
            for name, curve in point.curves.items():
                stored[name].append(_at(axis, curve, gate_voltage, name in LOG_SCALE))

        shares = [point.share for point in points]
        result = {name: _mix(shares, values, name in LOG_SCALE) for name, values in stored.items()}
        result["cgg_w"] = result["cgs_w"] + result["cgd_w"] + result["cgb_w"]
        result["gm_id"] = result["gm_w"] / result["id_w"] if gm_id is None else gm_id
        result["gm_gds"] = result["gm_w"] / result["gds_w"]
        result["ft"] = result["gm_w"] / (2 * math.pi * result["cgg_w"])
        return {name: result[name] for name in names}


class _Point:
    """One grid point of VDS and VSB next to a query, with its share and its gm/ID curve."""

    def __init__(self, share, where, curves):
        self.share = share
        self.where = where
        self.curves = curves
        current = curves["id_w"]
        self.ratio = np.where(current > 0, curves["gm_w"] / np.where(current > 0, current, 1), -np.inf)
        self.peak, self.end = branch(self.ratio)

    def gate(self, axis, gm_id):
        """VGS where the falling branch passes a gm/ID, linear between grid points."""
        falling = self.ratio[self.peak:self.end + 1]
        if len(falling) == 1:
            return axis[self.peak]
        # the branch falls, so the points at or above gm_id come first
        step = min(max(int(np.count_nonzero(falling >= gm_id)), 1), len(falling) - 1)
        upper, lower = falling[step - 1], falling[step]
        share = (upper - gm_id) / (upper - lower)
        low = self.peak + step - 1
        return axis[low] + share * (axis[low + 1] - axis[low])


# builder command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flugmid.gmid", description="Build the gm/ID tables.")
    parser.add_argument("--out", default=DEFAULT_FOLDER, help=f"default {DEFAULT_FOLDER}")
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help=f"lengths to add, default {DEFAULT_SIZES}")
    parser.add_argument("--jobs", type=int, help="corners run side by side, default the usable cores")
    parser.add_argument("--kit", default=DEFAULT_KIT, help=f"default {DEFAULT_KIT}")
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs is not None and arguments.jobs < 1:
            raise FlugmidError(f"--jobs: {arguments.jobs} is not a whole number of 1 or more")
        for path in build(arguments.out, arguments.sizes, arguments.jobs, arguments.kit):
            print(f"{path}: written")
    except FlugmidError as error:
        for line in error.lines:
            print(f"flugmid: {line}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
