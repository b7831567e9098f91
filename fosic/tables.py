"""gm/ID tables of the kit's 3.3 V devices from ngspice sweeps, and interpolation on them."""

import bisect
import math
import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import ngspice
from .design import MIN_LENGTH
from .measure import MeasureError, read_table

KIT = "ihp-sg13g2"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Quantities and their PSP names
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "vth")
PROBES = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "cgg": "cgg", "vth": "vth"}

# Widths of the swept devices, one finger each, in um. The kit's current per um moves with W
# (at L = 16 um in weak inversion a 0.5 um device carries 17% less per um than a 1 um one, and
# a 10 um device 25% more), so each width has its own table and a device takes the blend of the
# two around its width, in log W. Above the widest, the edge effects are taken as spent.
WIDTHS = (0.5, 1.0, 10.0)
W_REF = 1.0

# Grid, in um and V. The lengths reach 256 um for the triode degeneration devices: at the rail
# and a drop of 0.4 V, 250 nA in a 0.5 um wide NMOS needs about 200 um. A step of |VSB| moves
# vth as a step of |VGS| 0.3 to 0.45 times as long would, so |VSB| takes 0.125 V steps: halfway
# between two steps, id in moderate inversion at L = 2 um is then up to 1.5% (NMOS) and 3% (PMOS)
# off, against 5% and 10% at 0.25 V. |VDS| is coarse in saturation, where id is nearly straight,
# and |VGS| above 1.6 V, which keeps the build near two minutes of CPU. Both reach 3.6 V, the
# highest supply of the corners, where a degeneration device has its gate at the rail.
LONG_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0)
GATE_SWEEPS = ((0.0, 1.6, 0.025), (1.65, 3.6, 0.05))
DRAIN_SWEEPS = ((0.0, 0.5, 0.025), (0.6, 1.2, 0.1), (1.5, 3.6, 0.3))
SOURCE_BULK = tuple(0.125 * step for step in range(17))

# Passes that settle a width on its own table
WIDTH_PASSES = 4


class TablesError(Exception):
    """A table that cannot be built, read or interpolated."""


def _points(start, stop, step):
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 9)


def lengths(device):
    return np.array((MIN_LENGTH[device],) + LONG_LENGTHS)


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def read_corners(path):
    """The [[corner]] tables of a limits file: name, process and temperature of each."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise TablesError(f"{path}: no limits file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TablesError(f"{path}: cannot read the limits ({error})") from None

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TablesError(f"{path}: no [[corner]] tables")
    # each corner
    corners = []
    for number, entry in enumerate(entries, start=1):
        for key in ("name", "process", "temp"):
            if key not in entry:
                raise TablesError(f"{path}: corner {number} has no '{key}'")
        name, process, temp = entry["name"], entry["process"], entry["temp"]
        if not isinstance(name, str) or not name.isidentifier():
            raise TablesError(f"{path}: corner {number} has the name {name!r}, not a plain word")
        if process not in PROCESSES:
            raise TablesError(f"{path}: corner {name} has the process {process!r}, not one of {', '.join(PROCESSES)}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not -273.15 < temp < 400:
            raise TablesError(f"{path}: corner {name} has the temperature {temp!r}, not a number in degrees C")
        corners.append(Corner(name, process, float(temp)))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise TablesError(f"{path}: corner names repeat")
    return corners


# Decks

def _polarity(device):
    return -1 if device == "sg13_hv_pmos" else 1


def _number(value):
    # without the added zero, a negated 0 would be written as -0
    return f"{value + 0.0:g}"


def _vectors(device, count):
    model = "n" + device
    return [f"@n.xm{index}.{model}[{PROBES[name]}]" for index in range(1, count + 1) for name in QUANTITIES]


def sweep_files():
    """The wrdata file of every |VSB| and part of the gate and drain sweeps."""
    return [f"sweep_{bulk}_{gate}_{drain}.txt" for bulk in range(len(SOURCE_BULK))
            for gate in range(len(GATE_SWEEPS)) for drain in range(len(DRAIN_SWEEPS))]


def deck(device, corner, width=W_REF):
    """A deck that sweeps one device of every grid length over |VGS| and |VDS| at each |VSB|."""
    sign = _polarity(device)
    grid = lengths(device)
    vectors = " ".join(["v(d)", "v(b)"] + _vectors(device, len(grid)))

    # sources and devices
    lines = [f"* Generated by Fosic: gm/ID sweep of {device}, W = {width:g} um, at {corner.name} "
             f"({corner.process}, {corner.temp:g} C)",
             f".lib cornerMOShv.lib mos_{corner.process}",
             f".temp {corner.temp:g}",
             ngspice.options(),
             "vg g 0 0",
             "vd d 0 0",
             "vb b 0 0"]
    lines += [f"xm{index} d g 0 b {device} w={width:g}u l={length:g}u ng=1 m=1"
              for index, length in enumerate(grid, start=1)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {vectors}"]

    # sweeps, bulk outermost
    files = iter(sweep_files())
    for bulk in SOURCE_BULK:
        lines.append(f"alter vb dc = {_number(-sign * bulk)}")
        for gate in GATE_SWEEPS:
            for drain in DRAIN_SWEEPS:
                gate_sweep = " ".join(_number(sign * value) for value in gate)
                drain_sweep = " ".join(_number(sign * value) for value in drain)
                lines.append(f"dc vg {gate_sweep} vd {drain_sweep}")
                lines.append(f"wrdata {next(files)} {vectors}")
                lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def kit_folder(kit=None):
    try:
        return ngspice.kit_folder(kit)
    except ngspice.RunError as error:
        raise TablesError(str(error)) from None


def read_run(folder, device, width=W_REF):
    """Grid axes and quantities per um of width from the files of one finished run."""
    folder = Path(folder)
    sign = _polarity(device)
    grid = lengths(device)
    gates = [_points(*sweep) for sweep in GATE_SWEEPS]
    drains = [_points(*sweep) for sweep in DRAIN_SWEEPS]
    shape = (len(grid), sum(map(len, gates)), sum(map(len, drains)), len(SOURCE_BULK))
    values = {name: np.full(shape, np.nan) for name in QUANTITIES}
    columns = 3 + len(QUANTITIES) * len(grid)

    files = iter(sweep_files())
    for bulk_index, bulk in enumerate(SOURCE_BULK):
        gate_start = 0
        for gate in gates:
            drain_start = 0
            for drain in drains:
                # one file each
                name = next(files)
                try:
                    table = read_table(folder / name, columns)
                except MeasureError as error:
                    raise TablesError(f"{folder}: {error}") from None
                if len(table) != len(gate) * len(drain):
                    raise TablesError(f"{folder}: {name} has {len(table)} rows, not {len(gate) * len(drain)}")

                # grid columns; wrdata gives the gate sweep inside the drain sweep
                expected = (np.tile(gate, len(drain)), np.repeat(drain, len(gate)), np.full(len(table), -bulk))
                for column, axis in enumerate(expected):
                    if not np.allclose(sign * table[:, column], axis, rtol=0, atol=1e-6):
                        raise TablesError(f"{folder}: {name} column {column + 1} does not follow the grid")

                # quantities per um of W
                block = table[:, 3:].reshape(len(drain), len(gate), len(grid), len(QUANTITIES))
                for index, quantity in enumerate(QUANTITIES):
                    part = block[:, :, :, index].transpose(2, 1, 0)
                    scale = 1.0 if quantity == "vth" else 1 / width
                    values[quantity][:, gate_start:gate_start + len(gate), drain_start:drain_start + len(drain),
                                     bulk_index] = part * scale
                drain_start += len(drain)
            gate_start += len(gate)

    axes = {"l": grid, "vgs": np.concatenate(gates), "vds": np.concatenate(drains), "vsb": np.array(SOURCE_BULK)}
    try:
        _check_values(axes, values)
    except TablesError as error:
        raise TablesError(f"{folder}: {error}") from None
    return axes, values


def _check_values(axes, values):
    """Every quantity finite and of the grid's shape, and positive where the table relies on it."""
    for name in QUANTITIES:
        if values[name].shape != tuple(len(axis) for axis in axes.values()):
            raise TablesError(f"{name} does not have the shape of the grid")
        if not np.all(np.isfinite(values[name])):
            raise TablesError(f"{name} holds values that are not finite")

    # The table takes the logarithm of id above VDS = 0 and of gds at VDS = 0, and holds cgg and
    # vth as magnitudes. gm, gds and gmb may take either sign: PSP's gm and gmb hold the drain's
    # GIDL, which falls with |VGS|, so that a PMOS near VGS = 0 at high VDS has a negative gm, and
    # gds dips below zero just past saturation in long NMOS at ff_cold.
    positive = {"id": values["id"][:, :, 1:, :], "gds": values["gds"][:, :, :1, :],
                "cgg": values["cgg"], "vth": values["vth"]}
    for name, part in positive.items():
        if not np.all(part > 0):
            index = np.unravel_index(np.argmin(part), part.shape)
            if name == "id":
                index = (index[0], index[1], index[2] + 1, index[3])
            point = ", ".join(f"{axis} = {axes[axis][at]:g}" for axis, at in zip(axes, index))
            raise TablesError(f"{name} is {values[name][index]:.3g} at {point}, where it must be positive")


def table_path(folder, device, corner, width=W_REF):
    return Path(folder) / f"{device}_{corner.name}_w{width:g}.npz"


def _build_one(folder, device, corner, kit, keep_runs, width=W_REF):
    run = Path(folder) / "runs" / f"{device}_{corner.name}_w{width:g}"
    target = table_path(folder, device, corner, width)

    # a file of an earlier run must not outlive a failed one
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # run
    (run / ngspice.DECK).write_text(deck(device, corner, width))
    try:
        ngspice.run(run, kit)
    except ngspice.RunError as error:
        raise TablesError(str(error)) from None

    # The table is written beside its target and moved over it only once it is whole, so that a
    # failed run leaves the earlier table as it was.
    axes, values = read_run(run, device, width)
    stored = {name: value.astype(np.float32) for name, value in values.items()}
    partial = run / target.name
    np.savez(partial, device=device, corner=corner.name, process=corner.process, temp=corner.temp, w_ref=width,
             **axes, **stored)
    os.replace(partial, target)
    if not keep_runs:
        for name in sweep_files():
            (run / name).unlink()
    return target


def build_tables(folder, corners, jobs=2, kit=None, keep_runs=False, widths=WIDTHS, devices=DEVICES,
                 progress=None):
    """Sweep each device at every corner and width and store a table of each in folder; returns
    the paths.

    Each run has its own folder, folder/runs/DEVICE_CORNER_wWIDTH, and at most 'jobs' ngspice
    processes run at a time. The kit defaults to $PDK_ROOT/ihp-sg13g2. A run's sweep files,
    some 50 MB, are removed once its table is stored unless keep_runs is set; a failed run
    keeps them. progress(device, corner, width, path) is called as each table is written.
    """
    try:
        ngspice.check_jobs(jobs)
    except ngspice.RunError as error:
        raise TablesError(str(error)) from None
    if not corners:
        raise TablesError("no corners to build tables for")
    kit = kit_folder(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one run per device, corner and width
    tasks = [(device, corner, width) for corner in corners for device in devices for width in widths]

    def done(task, path):
        if progress is not None:
            progress(*task, path)

    try:
        return ngspice.each(lambda device, corner, width: _build_one(folder, device, corner, kit, keep_runs, width),
                            tasks, jobs, done)
    except ngspice.RunError as error:
        raise TablesError(str(error)) from None


# Interpolation

NUMBERS = (int, float, np.integer, np.floating)


def _check_drain(vds):
    # at VDS = 0 there is no drain current, and no gm/ID
    if not vds > 0:
        raise TablesError(f"a drain current needs a VDS above 0, not {vds!r}")


def _weights(along_length, along_gate, along_bulk):
    """The eight weights of a cell in L, VGS and VSB, in the order of its flat values."""
    lower, upper = 1 - along_length, along_length
    lower_low, lower_high = lower * (1 - along_gate), lower * along_gate
    upper_low, upper_high = upper * (1 - along_gate), upper * along_gate
    rest = 1 - along_bulk
    return (lower_low * rest, lower_low * along_bulk, lower_high * rest, lower_high * along_bulk,
            upper_low * rest, upper_low * along_bulk, upper_high * rest, upper_high * along_bulk)


def _plane(values, offset, steps, weights):
    """The weighted sum of the 2x2x2 cell at a flat offset, in L, VGS and VSB."""
    # The products are added in the pairs of numpy's own sum of eight values, and onto +0.0 as
    # numpy does, so that the result matches np.sum over the block to the bit. A block of -0.0
    # (PSP's gmb at VDS = 0) thus sums to +0.0.
    gate, length = steps
    far = offset + length
    return 0.0 + (((weights[0] * values[offset] + weights[1] * values[offset + 1])
                   + (weights[2] * values[offset + gate] + weights[3] * values[offset + gate + 1]))
                  + ((weights[4] * values[far] + weights[5] * values[far + 1])
                     + (weights[6] * values[far + gate] + weights[7] * values[far + gate + 1])))


def _log_plane(values, offset, steps, weights):
    """As _plane, on the logarithm of the values."""
    gate, length = steps
    far = offset + length
    block = [math.log(values[at]) for at in (offset, offset + 1, offset + gate, offset + gate + 1,
                                             far, far + 1, far + gate, far + gate + 1)]
    return _plane(block, 0, (2, 4), weights)


def _exp_each(values):
    # math.exp on every element, so that a curve matches its single points to the bit; np.exp
    # may not
    return np.array([math.exp(value) for value in values.tolist()])


def _log_each(values):
    return np.array([math.log(value) for value in values.tolist()])


class _Reader:
    """Flat values of a table with the exp and log to use on them: memoryviews and math for one
    point, arrays and elementwise math for a curve along one axis."""

    def __init__(self, values, exp, log):
        self.values = values
        self.exp = exp
        self.log = log


class Table:
    """One device at one corner: quantities per um of W against L, |VGS|, |VDS| and |VSB|.

    Lengths and widths are in um, voltages in V, currents in A. Between grid points the table is
    linear in log L, |VGS|, |VDS| and |VSB|: id and cgg in their logarithm, gm, gds and gmb as
    their ratio to id, vth as it is. From VDS = 0, where id vanishes, to the first VDS step the
    table is straight in VDS, with gds at VDS = 0 in its logarithm. A point off the grid is refused.
    """

    def __init__(self, axes, values, device="", corner="", temp=27.0, w_ref=W_REF):
        self.axes = {name: np.asarray(axes[name], float) for name in ("l", "vgs", "vds", "vsb")}
        self.values = {name: np.asarray(values[name], float) for name in QUANTITIES}
        self.device = device
        self.corner = corner
        self.temp = float(temp)
        self.w_ref = float(w_ref)
        for name, axis in self.axes.items():
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TablesError(f"the {name} axis does not rise over at least two points")
        if not self.axes["l"][0] > 0 or self.axes["vds"][0] != 0 or len(self.axes["vds"]) < 3:
            raise TablesError("the table must start at a positive L and at VDS = 0, with two VDS steps at least")
        _check_values(self.axes, self.values)
        self._log_l = np.log(self.axes["l"])

        # Ratios to id from the first VDS step, and the logarithm of id above VDS = 0. Both keep
        # the grid's shape, so that one flat offset serves every array; their VDS = 0 plane is
        # never read.
        shape = self.values["id"].shape
        flat = {name: np.ascontiguousarray(self.values[name]).reshape(-1) for name in QUANTITIES}
        above = self.values["id"][:, :, 1:, :]
        for name in ("gm", "gds", "gmb"):
            ratio = np.full(shape, np.nan)
            ratio[:, :, 1:, :] = self.values[name][:, :, 1:, :] / above
            flat["ratio_" + name] = ratio.reshape(-1)
        log_id = np.full(shape, np.nan)
        log_id[:, :, 1:, :] = np.log(above)
        flat["log_id"] = log_id.reshape(-1)

        # flat steps of one grid point in VGS, L and VDS
        self._steps = (shape[2] * shape[3], shape[1] * shape[2] * shape[3])
        self._drain_step = shape[3]
        self._grid = {name: axis.tolist() for name, axis in self.axes.items()}
        self._log_lengths = self._log_l.tolist()
        self._scalar = _Reader({name: memoryview(array) for name, array in flat.items()}, math.exp, math.log)
        self._vector = _Reader(flat, _exp_each, _log_each)

        # every grid point's step and fraction, for the curves of the searches
        self._grid_brackets = {}
        for name, axis in self._grid.items():
            indices, fractions = zip(*[self._bracket(name, value) for value in axis])
            self._grid_brackets[name] = (np.array(indices), np.array(fractions))

    def __reduce__(self):
        # the memoryviews do not pickle, so a copy is built again from the axes and values
        return Table, (self.axes, self.values, self.device, self.corner, self.temp, self.w_ref)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path) as stored:
                fields = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TablesError(f"{path}: no table") from None
        except (OSError, ValueError) as error:
            raise TablesError(f"{path}: cannot read the table ({error})") from None
        missing = [key for key in ("l", "vgs", "vds", "vsb", "device", "corner", "temp", "w_ref") + QUANTITIES
                   if key not in fields]
        if missing:
            raise TablesError(f"{path}: the table holds no {', '.join(missing)}")
        try:
            return cls(fields, fields, str(fields["device"]), str(fields["corner"]), fields["temp"], fields["w_ref"])
        except TablesError as error:
            raise TablesError(f"{path}: {error}") from None

    # Points

    def _bracket(self, name, value):
        """The grid step that holds a value and the fraction along it, in log L for the length."""
        axis = self._grid[name]
        number = value
        if value.__class__ is not float:
            if isinstance(value, bool) or not isinstance(value, NUMBERS):
                raise TablesError(f"{name} = {value!r} is not a number")
            # a float32 would be compared at its own precision against a plain float
            number = float(value)
        if not axis[0] <= number <= axis[-1]:
            raise TablesError(f"{name} = {value!r} lies outside the {axis[0]:g} to {axis[-1]:g} "
                              f"of the table of {self._where()}")
        # the last point belongs to the last step
        index = bisect.bisect_right(axis, number, 0, len(axis) - 1) - 1
        if name == "l":
            logarithms = self._log_lengths
            return index, (math.log(number) - logarithms[index]) / (logarithms[index + 1] - logarithms[index])
        return index, (number - axis[index]) / (axis[index + 1] - axis[index])

    def _point(self, l, vgs, vds, vsb):
        """Flat offset of the point's cell at VDS = 0, its VDS step, the fraction along that step
        and the weights of the cell."""
        length, along_length = self._bracket("l", l)
        gate, along_gate = self._bracket("vgs", vgs)
        drain, along = self._bracket("vds", vds)
        bulk, along_bulk = self._bracket("vsb", vsb)
        offset = length * self._steps[1] + gate * self._steps[0] + bulk
        return offset, drain, along, _weights(along_length, along_gate, along_bulk)

    def _sweep(self, name, l, vgs, vds, vsb):
        """The points of a bias with one axis at every grid point, as arrays along that axis."""
        brackets = [self._grid_brackets[axis] if axis == name else self._bracket(axis, value)
                    for axis, value in zip(("l", "vgs", "vds", "vsb"), (l, vgs, vds, vsb))]
        (length, along_length), (gate, along_gate), (drain, along), (bulk, along_bulk) = brackets
        offset = length * self._steps[1] + gate * self._steps[0] + bulk
        return offset, drain, along, _weights(along_length, along_gate, along_bulk)

    def _along_drain(self, reader, name, point, logarithm=False):
        """Between the planes of the two VDS points around the point; in the logarithm for one point only."""
        offset, drain, along, weights = point
        values = reader.values[name]
        low_offset = offset + drain * self._drain_step
        high_offset = low_offset + self._drain_step
        if logarithm:
            low = math.exp(_log_plane(values, low_offset, self._steps, weights))
            high = math.exp(_log_plane(values, high_offset, self._steps, weights))
            return math.exp((1 - along) * math.log(low) + along * math.log(high))
        low = _plane(values, low_offset, self._steps, weights)
        high = _plane(values, high_offset, self._steps, weights)
        return (1 - along) * low + along * high

    def _current(self, reader, point):
        offset, drain, along, weights = point
        exp, log, logarithms = reader.exp, reader.log, reader.values["log_id"]
        step = self._drain_step
        if drain > 0:
            low = exp(_plane(logarithms, offset + drain * step, self._steps, weights))
            high = exp(_plane(logarithms, offset + (drain + 1) * step, self._steps, weights))
            return exp((1 - along) * log(low) + along * log(high))
        zero = _plane(reader.values["id"], offset, self._steps, weights)
        first = exp(_plane(logarithms, offset + step, self._steps, weights))
        return (1 - along) * zero + along * first

    def _small_signal(self, reader, name, point, current):
        """gm, gds or gmb, from its ratio to id; the ratios start at the first VDS step."""
        offset, drain, along, weights = point
        if drain > 0:
            return current * self._along_drain(reader, "ratio_" + name, point)
        first_offset = offset + self._drain_step
        if name == "gds":
            zero = math.exp(_log_plane(reader.values[name], offset, self._steps, weights))
        else:
            zero = _plane(reader.values[name], offset, self._steps, weights)
        first = (reader.exp(_plane(reader.values["log_id"], first_offset, self._steps, weights))
                 * _plane(reader.values["ratio_" + name], first_offset, self._steps, weights))
        return (1 - along) * zero + along * first

    def _current_at(self, point):
        return self._current(self._scalar, point)

    def _quantities(self, point):
        reader = self._scalar
        current = self._current(reader, point)
        values = {"id": current}
        for name in ("gm", "gds", "gmb"):
            values[name] = self._small_signal(reader, name, point, current)
        values["cgg"] = self._along_drain(reader, "cgg", point, logarithm=True)
        values["vth"] = self._along_drain(reader, "vth", point)
        return values

    def at(self, l, vgs, vds, vsb):
        """Every quantity at a point, per um of W but vth."""
        return self._quantities(self._point(l, vgs, vds, vsb))

    def current_per_width(self, l, vgs, vds, vsb):
        """id alone, per um of W."""
        return self._id(l, vgs, vds, vsb)

    def channel_conductance(self, l, vgs, vsb):
        """gds at VDS = 0, per um of W, for a device used as a resistor."""
        offset, _, _, weights = self._point(l, vgs, 0.0, vsb)
        return math.exp(_log_plane(self._scalar.values["gds"], offset, self._steps, weights))

    # Searches

    def _gm_id(self, l, vgs, vds, vsb):
        point = self._point(l, vgs, vds, vsb)
        current = self._current(self._scalar, point)
        return self._small_signal(self._scalar, "gm", point, current) / current

    def _id(self, l, vgs, vds, vsb):
        return self._current_at(self._point(l, vgs, vds, vsb))

    def _where(self):
        return f"{self.device} at {self.corner}" if self.corner else self.device

    def vgs_for_gm_id(self, gm_id, l, vds, vsb):
        """The |VGS| above the gm/ID peak of weak inversion where gm/ID equals the target, in 1/V."""
        _check_drain(vds)
        gates = self.axes["vgs"]
        point = self._sweep("vgs", l, None, vds, vsb)
        current = self._current(self._vector, point)
        curve = self._small_signal(self._vector, "gm", point, current) / current

        # falling part, from the peak to the end of strong inversion
        peak = int(np.argmax(curve))
        falling = curve[peak:]
        bias = f"L = {l:g}, VDS = {vds:g}, VSB = {vsb:g}"
        if not np.all(np.diff(falling) < 0):
            raise TablesError(f"gm/ID of {self._where()} does not fall steadily above its peak at "
                              f"VGS = {gates[peak]:g} V ({bias})")
        if not falling[-1] <= gm_id <= falling[0]:
            raise TablesError(f"gm/ID = {gm_id:g} /V lies outside the {falling[-1]:.4g} to {falling[0]:.4g} /V "
                              f"of {self._where()} from its weak-inversion peak to VGS = {gates[-1]:g} V ({bias})")

        # crossing between two grid points
        if gm_id == falling[0]:
            return float(gates[peak])
        index = peak + 1 + int(np.flatnonzero(falling[1:] <= gm_id)[0])
        if curve[index] == gm_id:
            return float(gates[index])
        return optimize.brentq(lambda vgs: self._gm_id(l, vgs, vds, vsb) - gm_id, gates[index - 1], gates[index],
                               xtol=1e-12)

    def width(self, gm_id, l, current, vds, vsb):
        """W in um for a gm/ID, L and drain current."""
        if not current > 0:
            raise TablesError(f"the drain current must be positive, not {current!r}")
        vgs = self.vgs_for_gm_id(gm_id, l, vds, vsb)
        return current / self._id(l, vgs, vds, vsb)

    def _target(self, current, w, vds):
        if not (current > 0 and w > 0):
            raise TablesError(f"the current and the width must be positive, not {current!r} and {w!r}")
        _check_drain(vds)
        return current / w

    def vgs_for_current(self, current, w, l, vds, vsb):
        """The |VGS| at which a device of width W and length L carries the current."""
        target = self._target(current, w, vds)
        gates = self.axes["vgs"]
        curve = self._current(self._vector, self._sweep("vgs", l, None, vds, vsb))
        bias = f"L = {l:g}, VDS = {vds:g}, VSB = {vsb:g}"
        if not np.all(np.diff(curve) > 0):
            raise TablesError(f"id of {self._where()} does not rise steadily with VGS ({bias})")
        if not curve[0] <= target <= curve[-1]:
            raise TablesError(f"{current:g} A in W = {w:g} um lies outside the {curve[0] * w:.3g} to "
                              f"{curve[-1] * w:.3g} A that VGS = {gates[0]:g} to {gates[-1]:g} V give ({bias})")
        # crossing between two grid points
        index = int(np.searchsorted(curve, target))
        if curve[index] == target:
            return float(gates[index])
        return optimize.brentq(lambda vgs: math.log(self._id(l, vgs, vds, vsb) / target),
                               gates[index - 1], gates[index], xtol=1e-12)

    def length_for_current(self, current, w, vgs, vds, vsb):
        """The L, between grid lengths, at which a device of width W at this bias carries the current."""
        target = self._target(current, w, vds)
        grid = self.axes["l"]
        curve = self._current(self._vector, self._sweep("l", None, vgs, vds, vsb))
        bias = f"VGS = {vgs:g}, VDS = {vds:g}, VSB = {vsb:g}"
        if not np.all(np.diff(curve) < 0):
            raise TablesError(f"id of {self._where()} does not fall steadily with L ({bias})")
        if not curve[-1] <= target <= curve[0]:
            raise TablesError(f"{current:g} A in W = {w:g} um lies outside the {curve[-1] * w:.3g} to "
                              f"{curve[0] * w:.3g} A that L = {grid[0]:g} to {grid[-1]:g} um give ({bias})")
        # crossing between two grid lengths
        index = int(np.flatnonzero(curve <= target)[0])
        if curve[index] == target:
            return float(grid[index])
        logarithm = optimize.brentq(lambda value: math.log(self._id(math.exp(value), vgs, vds, vsb) / target),
                                    self._log_l[index - 1], self._log_l[index], xtol=1e-14)
        return min(max(math.exp(logarithm), grid[index - 1]), grid[index])


def _solve(function, ends, device):
    """The root between the answers of the two tables around a width."""
    try:
        return optimize.brentq(function, *ends, xtol=1e-12)
    except ValueError:
        raise TablesError(f"the blend of two {device} tables does not lie between them") from None


class Device:
    """The tables of one device at one corner over every width, blended in log W between the
    two widths around a device's own."""

    def __init__(self, tables):
        self.tables = sorted(tables, key=lambda table: table.w_ref)
        if not self.tables:
            raise TablesError("no tables to blend")
        self.widths = np.array([table.w_ref for table in self.tables])
        if len(set(self.widths)) != len(self.widths):
            raise TablesError("two tables of the same width")
        self.device, self.corner, self.temp = self.tables[0].device, self.tables[0].corner, self.tables[0].temp
        self._widths = self.widths.tolist()

        # tables on one grid share each point's cell and weights
        self._shared_grid = all(table._grid == self.tables[0]._grid for table in self.tables)

    @classmethod
    def load(cls, folder, device, corner, widths=WIDTHS):
        return cls([Table.load(table_path(folder, device, corner, width)) for width in widths])

    def _blend(self, w):
        """The two tables around w and the weight of the upper one, in log W."""
        widths = self._widths
        number = w.__class__ is float or (not isinstance(w, bool) and isinstance(w, NUMBERS))
        if not number or not float(w) >= widths[0]:
            raise TablesError(f"W = {w!r} um lies below the narrowest table of {self.device}, "
                              f"{self.widths[0]:g} um")
        w = float(w)
        if len(self.tables) == 1 or w >= widths[-1]:
            return self.tables[-1], self.tables[-1], 0.0
        index = min(bisect.bisect_right(widths, w) - 1, len(widths) - 2)
        fraction = math.log(w / widths[index]) / math.log(widths[index + 1] / widths[index])
        return self.tables[index], self.tables[index + 1], fraction

    def _pair(self, w, l, vgs, vds, vsb, evaluate):
        """evaluate(table, point) on the two tables around w, and the weight of the upper one."""
        lower, upper, fraction = self._blend(w)
        point = lower._point(l, vgs, vds, vsb)
        low = evaluate(lower, point)
        if upper is lower:
            return low, low, fraction
        if not self._shared_grid:
            point = upper._point(l, vgs, vds, vsb)
        return low, evaluate(upper, point), fraction

    def at(self, w, l, vgs, vds, vsb):
        """Every quantity of a device of width w at a point, per um of W but vth."""
        low, high, fraction = self._pair(w, l, vgs, vds, vsb, Table._quantities)
        values = {name: (1 - fraction) * low[name] + fraction * high[name] for name in QUANTITIES}
        for name in ("id", "cgg"):
            if low[name] > 0 and high[name] > 0:
                values[name] = math.exp((1 - fraction) * math.log(low[name]) + fraction * math.log(high[name]))

        # gm, gds and gmb as their ratio to id, as in a table, so that gm/ID blends straight
        if low["id"] > 0 and high["id"] > 0:
            for name in ("gm", "gds", "gmb"):
                ratio = (1 - fraction) * low[name] / low["id"] + fraction * high[name] / high["id"]
                values[name] = ratio * values["id"]
        return values

    def current(self, w, l, vgs, vds, vsb):
        """Drain current of a device of width w, in A."""
        low, high, fraction = self._pair(w, l, vgs, vds, vsb, Table._current_at)
        if low > 0 and high > 0:
            return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)) * w
        return ((1 - fraction) * low + fraction * high) * w

    def channel_conductance(self, w, l, vgs, vsb):
        """Conductance at VDS = 0 of a device of width w, in S."""
        lower, upper, fraction = self._blend(w)
        low, high = lower.channel_conductance(l, vgs, vsb), upper.channel_conductance(l, vgs, vsb)
        return math.exp((1 - fraction) * math.log(low) + fraction * math.log(high)) * w

    def vgs_for_current(self, current, w, l, vds, vsb):
        lower, upper, fraction = self._blend(w)
        if fraction == 0.0:
            return lower.vgs_for_current(current, w, l, vds, vsb)
        # the VGS of the two tables bracket the blend's
        ends = sorted((lower.vgs_for_current(current, w, l, vds, vsb), upper.vgs_for_current(current, w, l, vds, vsb)))
        if ends[0] == ends[1]:
            return ends[0]
        return _solve(lambda vgs: math.log(self.current(w, l, vgs, vds, vsb) / current), ends, self.device)

    def length_for_current(self, current, w, vgs, vds, vsb):
        lower, upper, fraction = self._blend(w)
        if fraction == 0.0:
            return lower.length_for_current(current, w, vgs, vds, vsb)
        ends = sorted((lower.length_for_current(current, w, vgs, vds, vsb),
                       upper.length_for_current(current, w, vgs, vds, vsb)))
        if ends[0] == ends[1]:
            return ends[0]
        logarithm = _solve(lambda value: math.log(self.current(w, math.exp(value), vgs, vds, vsb) / current),
                           (math.log(ends[0]), math.log(ends[1])), self.device)
        return math.exp(logarithm)

    def width(self, gm_id, l, current, vds, vsb):
        """W in um for a gm/ID, L and drain current; the width's own table is found in a few passes."""
        width = self.tables[0].width(gm_id, l, current, vds, vsb) if len(self.tables) == 1 else \
            self._table_near(W_REF).width(gm_id, l, current, vds, vsb)
        for _ in range(WIDTH_PASSES):
            vgs = self.vgs_for_gm_id(gm_id, width, l, vds, vsb)
            width = current / self.at(width, l, vgs, vds, vsb)["id"]
        return width

    def vgs_for_gm_id(self, gm_id, w, l, vds, vsb):
        lower, upper, fraction = self._blend(w)
        if fraction == 0.0:
            return lower.vgs_for_gm_id(gm_id, l, vds, vsb)
        ends = sorted((lower.vgs_for_gm_id(gm_id, l, vds, vsb), upper.vgs_for_gm_id(gm_id, l, vds, vsb)))
        if ends[0] == ends[1]:
            return ends[0]

        def error(vgs):
            point = self.at(w, l, vgs, vds, vsb)
            return point["gm"] / point["id"] - gm_id
        return _solve(error, ends, self.device)

    def _table_near(self, width):
        return self.tables[int(np.argmin(np.abs(np.log(self.widths / width))))]
