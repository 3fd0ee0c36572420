"""gm/ID lookup tables of the kit's LV devices: the sweep decks, the stored table and the lookups of the sizer."""

import concurrent.futures
import dataclasses
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .files import replacing
from .ngspice import RunError

DEVICES = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}  # sign of the node voltages against the source
CORNERS = {"typ": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
TEMP_RANGE_C = (-40.0, 125.0)
MIN_WIDTH_UM = 0.15  # the kit's least finger width of both LV devices
AXES = ("corner", "temp", "l", "w", "vgs", "vds", "vbs")
# Stored name: the PSP instance quantities whose sum it is, its unit per um of finger width, and what it holds.
QUANTITIES = {
    "id": (("ids",), "A/um", "drain current"),
    "gm": (("gm",), "S/um", "transconductance"),
    "gmb": (("gmb",), "S/um", "bulk transconductance"),
    "gds": (("gds",), "S/um", "output conductance"),
    "cgg": (("cgg", "cgsol", "cgdol", "lp_cgbov"), "F/um",
            "gate capacitance as the gate's AC current sees it: PSP's intrinsic cgg plus the gate to source and "
            "gate to drain overlaps cgsol and cgdol and the gate to bulk overlap lp_cgbov"),
    "cgd": (("cgd",), "F/um", "intrinsic gate to drain capacitance -dQg/dVd, without overlap"),
    "cdd": (("cdd",), "F/um", "intrinsic drain capacitance dQd/dVd, without overlap and junction"),
    "cgdol": (("cgdol",), "F/um", "gate to drain overlap of a single finger"),
    "cjd": (("cjd",), "F/um", "drain junction capacitance of a single finger, with the kit's drain area and "
                              "perimeter of one finger"),
    "gjs": (("gjs",), "S/um", "source junction conductance, as PSP reports it (negative for the pMOS)"),
}
SAVED = tuple(dict.fromkeys(psp for parts, _, _ in QUANTITIES.values() for psp in parts))
RAW = "table.raw"
SNAP = 1e-9  # V or um; a lookup this close to the edge of the table is taken as on it


class LutError(Exception):
    pass


class OutsideTable(LutError):
    """A lookup off the grid, which the sizer will take as an infeasible candidate."""

    def __init__(self, axis, message):
        self.axis = axis
        super().__init__(message)


@dataclasses.dataclass(frozen=True)
class Sweep:
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return np.round(self.start + self.step * np.arange(count), 9)

    @property
    def parts(self):
        return (self,)


@dataclasses.dataclass(frozen=True)
class Sweeps:
    """Sweeps that follow one another along one axis, each with its own step. A deck runs one dc sweep a part."""
    parts: tuple  # of Sweep, each starting above the stop of the one before

    @property
    def values(self):
        return np.concatenate([part.values for part in self.parts])

    @property
    def start(self):
        return self.parts[0].start


@dataclasses.dataclass(frozen=True)
class Grid:
    l: tuple  # um
    w: tuple  # um, the width of one finger
    vgs: Sweep  # V, swept by dc
    vds: Sweep  # or Sweeps
    vbs: tuple  # V, positive is forward bias

    @property
    def points(self):
        return len(self.l) * len(self.w) * len(self.vgs.values) * len(self.vds.values) * len(self.vbs)


# VDS steps 25 mV up to 0.5 V and more coarsely above, which keeps both tables within 12 minutes on two cores
# (doc/lut.md gives the times and what the coarser steps cost).
FULL = Grid(l=(0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0), w=(0.15, 0.3, 0.5, 1.0, 2.0, 5.0),
            vgs=Sweep(0.0, 1.2, 0.025),
            vds=Sweeps((Sweep(0.025, 0.5, 0.025), Sweep(0.55, 0.8, 0.05), Sweep(0.9, 1.2, 0.1))),
            vbs=tuple(Sweep(-0.6, 0.6, 0.1).values))


def sweep_of(text, axis):
    """A Sweep from START:STOP:STEP in V."""
    try:
        start, stop, step = (float(part) for part in text.split(":"))
    except ValueError:
        raise LutError(f"--{axis} {text!r}: give START:STOP:STEP in V, such as 0:1.2:0.025") from None
    count = (stop - start) / step if step > 0 else -1
    if not all(map(math.isfinite, (start, stop, step))) or count < 0 or abs(count - round(count)) > 1e-6:
        raise LutError(f"--{axis} {text!r}: STOP must lie a whole number of positive STEPs above START")
    return Sweep(start, stop, step)


def sweeps_of(text, axis):
    """A Sweep, or Sweeps one after another, from START:STOP:STEP[,START:STOP:STEP ...] in V."""
    parts = tuple(sweep_of(part, axis) for part in text.split(","))
    return parts[0] if len(parts) == 1 else Sweeps(parts)


def numbers_of(text, option):
    try:
        values = tuple(float(part) for part in text.split(","))
    except ValueError:
        raise LutError(f"--{option} {text!r}: give numbers separated by commas") from None
    if not all(map(math.isfinite, values)) or len(set(values)) != len(values):
        raise LutError(f"--{option} {text!r}: every value must be a finite number, each given once")
    return values


def check(device, corners, temps, grid):
    """Every name and value before anything is run or written."""
    if device not in DEVICES:
        raise LutError(f"unknown device {device!r}; the devices are {', '.join(DEVICES)}")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners or len(set(corners)) != len(corners):
        raise LutError(f"corners {','.join(corners)!r}: the corners are {', '.join(CORNERS)}, each given once")
    low, high = TEMP_RANGE_C
    outside = [temp for temp in temps if not low <= temp <= high]
    if outside:
        raise LutError(f"temperature {outside[0]:g} C is outside the models' range; the temperatures allowed "
                       f"are {low:g} to {high:g} C")
    if not temps:
        raise LutError(f"no temperature given; the temperatures allowed are {low:g} to {high:g} C")
    if not grid.l or min(grid.l) < 0.13 - 1e-9:
        raise LutError(f"lengths {grid.l}: each must be at least the kit's 0.13 um")
    if not grid.w or min(grid.w) < MIN_WIDTH_UM - 1e-9:
        raise LutError(f"widths {grid.w}: each finger must be at least the kit's {MIN_WIDTH_UM:g} um")
    counts = {"l": len(grid.l), "w": len(grid.w), "vgs": len(grid.vgs.values), "vds": len(grid.vds.values),
              "vbs": len(grid.vbs)}
    single = [axis for axis, count in counts.items() if count < 2]
    if single:
        raise LutError(f"{', '.join(single)}: a lookup interpolates, so every axis needs at least two values")
    if any(after.start <= before.stop + SNAP for before, after in zip(grid.vds.parts, grid.vds.parts[1:])):
        raise LutError("vds: each sweep must start above the stop of the one before")
    if grid.vds.start <= 0:
        raise LutError("vds must start above 0 V, because id is exactly zero at VDS = 0 and every ratio to it "
                       "is undefined")
    if any(list(axis) != sorted(axis) for axis in (grid.l, grid.w, grid.vbs)):
        raise LutError("lengths, widths and bulk voltages must be given in rising order")


def _volts(value):
    return f"{value + 0.0:.6g}"  # + 0.0 turns -0.0 into 0


def vector(device, finger, psp):
    """ngspice's name of a PSP quantity of instance XM<finger>."""
    return f"@n.xm{finger}.n{device}[{psp}]"


def deck(device, corner, temp, l, grid):
    """One batch deck: a single-finger instance for each width on the same nodes, and a dc sweep of VGS inside
    VDS (one for each part of the VDS axis), repeated for every VBS."""
    sign = DEVICES[device]
    vectors = " ".join(vector(device, finger, psp) for finger in range(len(grid.w)) for psp in SAVED)
    vgs = grid.vgs
    bulk = " ".join(_volts(sign * value) for value in grid.vbs)
    sweeps = []
    for vds in grid.vds.parts:
        sweeps += [f"  dc vg {_volts(sign * vgs.start)} {_volts(sign * vgs.stop)} {_volts(sign * vgs.step)} "
                   f"vd {_volts(sign * vds.start)} {_volts(sign * vds.stop)} {_volts(sign * vds.step)}",
                   f"  write {RAW} v(d) {vectors}"]
    return "\n".join([
        f"* lookup table of {device}, corner {corner}, {temp:g} C, L = {l:g} um, one finger of each width",
        f".lib cornerMOSlv.lib {CORNERS[corner]}",
        f".temp {temp:g}",
        *(f"XM{finger} d g 0 b {device} w={w:g}u l={l:g}u ng=1" for finger, w in enumerate(grid.w)),
        "VD d 0 0",
        "VG g 0 0",
        "VB b 0 0",
        ".control",
        "set filetype=binary",
        "set appendwrite",
        f"save v(d) {vectors}",
        f"foreach vb {bulk}",
        "  alter vb dc = $vb",
        *sweeps,
        "end",
        ".endc",
        ".end",
        "",
    ])


def read_raw(path):
    """[(names, array of points by vectors)] of every plot in an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: ngspice wrote no raw file")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise RunError(f"{path}: a plot at byte {position} has no binary section")
        header = data[position:marker].decode("ascii", "replace")
        counts = [re.search(rf"^No\. {key}:\s*(\d+)\s*$", header, re.MULTILINE) for key in ("Variables", "Points")]
        if not all(counts) or "Flags: real" not in header:
            raise RunError(f"{path}: the plot at byte {position} is not a real plot with its counts")
        variables, points = (int(count.group(1)) for count in counts)
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", header.partition("Variables:")[2], re.MULTILINE)
        start = marker + len(b"Binary:\n")
        end = start + 8 * variables * points
        if len(names) != variables or end > len(data):
            raise RunError(f"{path}: the plot at byte {position} is cut short")
        plots.append((names, np.frombuffer(data[start:end], dtype="<f8").reshape(points, variables)))
        position = end
    return plots


def per_um(names, block, device, widths, where):
    """{quantity: array (finger, point)} per um of finger width, each the sum of its PSP parts, from one plot's
    vector names and values (point by vector), and {name: column} of the plot's other vectors. A missing vector
    or a NaN is a RunError that says where."""
    columns, others = {}, {}
    for column, name in enumerate(names):
        found = re.search(r"@n\.xm(\d+)\.n\w+\[(\w+)\]", name)  # ngspice wraps some in i() or v()
        if found:
            columns[(int(found.group(1)), found.group(2))] = column
        else:
            others[name] = column
    missing = [vector(device, finger, psp) for finger in range(len(widths)) for psp in SAVED
               if (finger, psp) not in columns]
    if missing:
        raise RunError(f"{where} has no vector {', '.join(missing)}")
    values = {}
    for name, (parts, _, _) in QUANTITIES.items():
        values[name] = np.zeros((len(widths), block.shape[0]))
        for finger, width in enumerate(widths):
            for psp in parts:
                part = block[:, columns[(finger, psp)]]
                if not np.all(np.isfinite(part)):
                    raise RunError(f"{where}: ngspice gave NaN or inf for {psp} of the {width:g} um finger")
                values[name][finger] += part
            values[name][finger] /= width
    return values, others


def sweep(device, corner, temp, l, grid, folder):
    """{quantity: single-precision array (w, vgs, vds, vbs)} per um of finger width of one device, corner,
    temperature and length. A plain function of its arguments, so that any executor with the concurrent.futures
    interface can run it."""
    folder = Path(folder)
    output = ngspice.run_text(f"lut_{device}.spice", deck(device, corner, temp, l, grid), folder)
    faults = [line.strip() for line in output.splitlines() if ngspice.FAULT.search(line)]
    if faults:
        raise RunError(f"{folder}: ngspice reported: {faults[0]}")
    plots = read_raw(folder / RAW)
    vgs, vds = grid.vgs.values, grid.vds.values
    each = len(grid.vds.parts)
    if len(plots) != len(grid.vbs) * each:
        raise RunError(f"{folder}: {len(plots)} sweeps in {RAW} for {len(grid.vbs)} bulk voltages and {each} "
                       f"VDS sweeps each")
    values = {name: np.empty((len(grid.w), len(vgs), len(vds), len(grid.vbs)), dtype=np.float32)
              for name in QUANTITIES}
    for index in range(len(grid.vbs)):
        own = plots[index * each:(index + 1) * each]
        names = own[0][0]
        if any(other != names for other, _ in own):
            raise RunError(f"{folder}: the VDS sweeps at vbs = {grid.vbs[index]:g} V do not hold the same vectors")
        block = np.concatenate([block for _, block in own])
        where = f"{folder}: the sweep at vbs = {grid.vbs[index]:g} V"
        planes, others = per_um(names, block, device, grid.w, where)
        if "v(d)" not in others:
            raise RunError(f"{where} has no vector v(d)")
        if block.shape[0] != len(vgs) * len(vds):
            raise RunError(f"{folder}: {block.shape[0]} points in a sweep of {len(vgs)} by {len(vds)}")
        gate = DEVICES[device] * block[:, 0].reshape(len(vds), len(vgs))
        drain = DEVICES[device] * block[:, others["v(d)"]].reshape(len(vds), len(vgs))
        if not (np.allclose(gate, vgs[None, :], atol=1e-9) and np.allclose(drain, vds[:, None], atol=1e-9)):
            raise RunError(f"{folder}: the swept gate and drain voltages are not the grid's")
        for name, plane in planes.items():
            values[name][:, :, :, index] = plane.reshape(len(grid.w), len(vds), len(vgs)).transpose(0, 2, 1)
    (folder / RAW).unlink()
    return values


def run_folder(runs, device, corner, temp, l):
    return Path(runs) / f"{device}_{corner}_{temp:g}C_l{l:g}".replace("-", "m")


def build(device, corners, temps, grid=FULL, out=None, runs="build/lut/runs", jobs=None, progress=True,
          command=None):
    """Sweep every corner, temperature and length and write the table to out, whole or not at all."""
    check(device, corners, temps, grid)
    import xarray
    from tqdm import tqdm

    out = Path(out or f"build/lut/{device}.nc")
    jobs = jobs or len(os.sched_getaffinity(0))
    shape = (len(corners), len(temps), len(grid.l), len(grid.w), len(grid.vgs.values), len(grid.vds.values),
             len(grid.vbs))
    values = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}
    tasks = {(c, t, k): (device, corner, temp, l, grid, run_folder(runs, device, corner, temp, l))
             for c, corner in enumerate(corners) for t, temp in enumerate(temps) for k, l in enumerate(grid.l)}

    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, *task): index for index, task in tasks.items()}
        bar = tqdm(concurrent.futures.as_completed(futures), total=len(futures), desc=device, unit="deck",
                   disable=not progress, file=sys.stderr, mininterval=2.0)
        try:
            for future in bar:
                c, t, k = futures[future]
                for name, array in future.result().items():
                    values[name][c, t, k] = array
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        finally:
            bar.close()

    dataset = xarray.Dataset(
        {name: (AXES, values[name], {"units": unit, "holds": holds})
         for name, (_, unit, holds) in QUANTITIES.items()},
        coords={"corner": list(corners), "temp": ("temp", list(temps), {"units": "C"}),
                "l": ("l", list(grid.l), {"units": "um"}),
                "w": ("w", list(grid.w), {"units": "um", "holds": "width of one finger"}),
                "vgs": ("vgs", grid.vgs.values, {"units": "V"}), "vds": ("vds", grid.vds.values, {"units": "V"}),
                "vbs": ("vbs", list(grid.vbs), {"units": "V"})},
        attrs={"device": device, "fingers": 1, "per": "um of finger width, each value from one single-finger "
                                                      "instance of that width",
               "sections": ", ".join(f"{corner}={CORNERS[corner]}" for corner in corners),
               "reference": "the source; pMOS voltages, currents and conductances as magnitudes, vbs positive in "
                            "forward bias",
               "generator": "analogsizer lut", "command": command or ""})
    with replacing(out) as temporary:
        dataset.to_netcdf(temporary, engine="h5netcdf")
    return out


LOOKUP_AXES = ("l", "w", "vgs", "vds", "vbs")
UNITS_OF = {"l": "um", "w": "um", "vgs": "V", "vds": "V", "vbs": "V"}
# What an opened table keeps of each node: logarithms of the quantities that are positive by nature, which follow
# power laws in l and w and the exponential current of weak inversion, and gm/id and gmb/id as they are, because gm
# and gmb turn slightly negative at a few nodes. cgd and cdd are the single finger's totals (overlap and junction
# included), as the stored cgd and cdd alone can be close to zero.
COLUMNS = ("log_id", "gm_id", "gmb_id", "log_gds_id", "log_cgg", "log_cgd", "log_cdd", "log_cgdol", "log_cjd",
           "log_gjs")
# The source junction's conductance spans many decades between reverse and forward bias and may read zero, so its
# logarithm is taken of its magnitude above this floor, S/um, and never masks a node.
JUNCTION_FLOOR = 1e-30

# Why an element of a lookup, an inverse or a solve is masked. 1 to 5 name an axis of LOOKUP_AXES that the element
# lies off, or a NaN or infinite argument on it.
INSIDE = 0
UNDEFINED = 6  # a node it gives weight to has id, gds or a capacitance not positive, or a NaN
NO_ZERO = 7  # no VGS meets the target, or the bracket of a solve holds no zero
UNSETTLED = 8  # a solve that had not settled when its steps ran out
REASONS = {INSIDE: "inside the table", **{axis: f"off the table's {name} axis" for axis, name in
                                          enumerate(LOOKUP_AXES, 1)},
           UNDEFINED: "next to a node where id, gds or a capacitance is not positive or NaN",
           NO_ZERO: "no zero in its bracket", UNSETTLED: "not settled"}
PROCESSES = {"tt": "typ", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}  # the sign-off's name: the table's


def first_reason(*reasons):
    """The first reason that is not INSIDE, element by element."""
    combined = np.asarray(reasons[-1])
    for reason in reversed(reasons[:-1]):
        combined = np.where(reason != INSIDE, reason, combined)
    return combined


class Table:
    """Lookups at (l, w, vgs, vds, vbs), with l and the finger width w in um. The arguments broadcast against each
    other, and every result is given at each corner and temperature of the table: an array of shape
    (..., corner, temp)."""

    def __init__(self, path):
        import xarray

        path = Path(path)
        if not path.is_file():
            raise LutError(f"{path}: no such table; analogsizer lut writes it")
        try:
            dataset = xarray.open_dataset(path, engine="h5netcdf")
        except (OSError, ValueError) as error:
            raise LutError(f"{path}: not a lookup table ({error})") from None
        with dataset:
            if "w" not in dataset.dims:
                raise LutError(f"{path}: the table has no finger-width axis w, so an earlier analogsizer lut wrote "
                               f"it; rebuild it (make lut)")
            broken = [name for name in QUANTITIES if name not in dataset or dataset[name].dims != AXES]
            if broken:
                raise LutError(f"{path}: no {', '.join(broken)} on the axes {', '.join(AXES)}; rebuild it (make lut)")
            self.path, self.device = path, dataset.attrs.get("device", path.stem)
            self.corners = [str(corner) for corner in dataset.corner.values]
            self.temps = [float(temp) for temp in dataset.temp.values]
            self.axes = {name: np.asarray(dataset[name].values, dtype=float) for name in LOOKUP_AXES}
            single = [name for name, axis in self.axes.items() if len(axis) < 2]
            if single:
                raise LutError(f"{path}: {', '.join(single)} has one value, and a lookup needs at least two on "
                               f"each axis")
            shape = tuple(len(self.axes[name]) for name in LOOKUP_AXES)
            count = len(self.corners) * len(self.temps)
            self.values = np.empty((math.prod(shape), count, len(COLUMNS)), dtype=np.float32)
            self.undefined = np.empty((math.prod(shape), count), dtype=bool)

            # One corner and temperature at a time, so that the whole quantities are never held in memory.
            for c in range(len(self.corners)):
                for t in range(len(self.temps)):
                    planes = {name: np.asarray(dataset[name][c, t].values, dtype=np.float32).reshape(-1)
                              for name in QUANTITIES}
                    self._keep(c * len(self.temps) + t, planes)

        self.lookups = 0
        self._nodes = [np.log(self.axes["l"]), np.log(self.axes["w"]), self.axes["vgs"], self.axes["vds"],
                       self.axes["vbs"]]
        self._strides = [math.prod(shape[axis + 1:]) for axis in range(len(shape))]
        offsets = np.zeros(1, dtype=np.intp)
        for stride in self._strides:
            offsets = (offsets[:, None] + np.array([0, stride], dtype=np.intp)).reshape(-1)
        self._offsets = offsets  # the 32 corners of a cell, in the order in which lookup() forms their weights
        self._rows = self.values.reshape(-1, len(COLUMNS))
        self._undefined_rows = self.undefined.reshape(-1)

    def _keep(self, point, planes):
        """The columns of one corner and temperature, and the mask of its undefined nodes. An undefined node is
        stored as zero, because a NaN would spoil exact lookups beside it even with a weight of 0."""
        undefined = np.zeros(planes["id"].shape, dtype=bool)
        for plane in planes.values():
            undefined |= ~np.isfinite(plane)
        current = planes["id"]
        safe = np.where(current > 0, current, np.float32(1.0))

        def logged(value):
            nonlocal undefined
            with np.errstate(invalid="ignore"):
                positive = value > 0
            undefined |= ~positive
            return np.log(np.where(positive, value, np.float32(1.0)))

        overlap, junction = planes["cgdol"], planes["cjd"]
        columns = (logged(current), planes["gm"] / safe, planes["gmb"] / safe, logged(planes["gds"] / safe),
                   logged(planes["cgg"]), logged(planes["cgd"] + overlap), logged(planes["cdd"] + overlap + junction),
                   logged(overlap), logged(junction),
                   np.log(np.maximum(np.abs(planes["gjs"]), np.float32(JUNCTION_FLOOR))))
        for index, column in enumerate(columns):
            self.values[:, point, index] = np.where(undefined, np.float32(0.0), column)
        self.undefined[:, point] = undefined

    @property
    def shape(self):
        """(corners, temperatures)"""
        return len(self.corners), len(self.temps)

    def corner_index(self, process, temp):
        """(c, t) of a sign-off corner such as tt at 27 C."""
        corner = PROCESSES.get(process, process)
        if corner not in self.corners or float(temp) not in self.temps:
            raise LutError(f"{self.path}: no corner {process} at {temp:g} C; the table holds "
                           f"{', '.join(self.corners)} at {', '.join(f'{t:g}' for t in self.temps)} C")
        return self.corners.index(corner), self.temps.index(float(temp))

    def _broadcast(self, arguments, per_corner):
        """The arguments' common shape, and the shape of the result."""
        corners = self.shape
        try:
            shape = np.broadcast_shapes(*(argument.shape for argument in arguments),
                                        *((corners,) if per_corner else ()))
        except ValueError:
            shapes = ", ".join(str(argument.shape) for argument in arguments)
            raise LutError(f"{self.device}: arguments of shapes {shapes} do not broadcast"
                           + (f" against the table's {corners[0]} corners by {corners[1]} temperatures"
                              if per_corner else "")) from None
        if per_corner and shape[-2:] != corners:
            raise LutError(f"{self.device}: arguments given per corner must end in the table's {corners[0]} "
                           f"corners by {corners[1]} temperatures, not {shape}")
        return shape, (shape if per_corner else shape + corners)

    def lookup(self, l, w, vgs, vds, vbs, per_corner=False):
        """Every quantity of one device at its points, from one set of interpolation weights. By default each
        point is looked up at every corner and temperature, and the result has shape (..., corner, temp). With
        per_corner the arguments' last two axes are the table's corners and temperatures, and each element is
        looked up at its own. A point off the table is masked in the result and never raises."""
        self.lookups += 1
        arguments = [np.asarray(value, dtype=float) for value in (l, w, vgs, vds, vbs)]
        shape, result = self._broadcast(arguments, per_corner)
        points = math.prod(self.shape)
        across = points if per_corner else 1
        flat = [np.broadcast_to(argument, shape).reshape(-1, across) for argument in arguments]
        count = flat[0].shape[0]

        # an index and a fraction on each axis, and the weights of the cell's 32 corners
        reason = np.zeros((count, across), dtype=np.int8)
        base = np.zeros((count, across), dtype=np.intp)
        weights = np.ones((count, across, 1))
        for axis, (name, values) in enumerate(zip(LOOKUP_AXES, flat)):
            low, high = self.axes[name][0], self.axes[name][-1]
            with np.errstate(invalid="ignore"):
                off = ~np.isfinite(values) | (values < low - SNAP) | (values > high + SNAP)
            reason[(reason == INSIDE) & off] = axis + 1
            values = np.clip(np.where(off, low, values), low, high)
            if name in ("l", "w"):
                values = np.log(values)
            nodes = self._nodes[axis]
            index = np.clip(np.searchsorted(nodes, values, side="right") - 1, 0, len(nodes) - 2)
            fraction = np.clip((values - nodes[index]) / (nodes[index + 1] - nodes[index]), 0.0, 1.0)
            base += index * self._strides[axis]
            weights = (weights[..., :, None] * np.stack((1 - fraction, fraction), axis=-1)[..., None, :]) \
                .reshape(count, across, 2 ** (axis + 1))

        rows = (base[..., None] + self._offsets) * points + np.arange(points).reshape(1, -1, 1)
        gathered = self._rows[rows]  # (point, corner and temperature, cell corner, column)
        columns = np.matmul(weights[..., None, :], gathered)[..., 0, :]
        touched = (self._undefined_rows[rows] & (weights > 0)).any(axis=-1)
        reason = np.where((reason == INSIDE) & touched, UNDEFINED, reason)
        columns[reason != INSIDE] = np.nan
        kept = [np.broadcast_to(argument if per_corner else argument[..., None, None], result)
                for argument in arguments]
        return Lookup(self, columns.reshape(*result, len(COLUMNS)), reason.reshape(result), kept, per_corner)

    def vgs_at(self, quantity, target, l, w, vds, vbs, per_corner=False):
        """The VGS at which id_w or gm_id equals target, as an Inverse with its mask, following the rules of
        lookup(). Where the target is met twice along VGS, the higher VGS is taken, which is the usual branch of
        gm/id."""
        if quantity not in ("id_w", "gm_id"):
            raise LutError(f"the table is inverted along VGS for id_w or gm_id, not {quantity!r}")
        values = [np.asarray(value, dtype=float) for value in (target, l, w, vds, vbs)]
        shape, result = self._broadcast(values, per_corner)
        gate = self.axes["vgs"]
        if per_corner:
            expanded = [np.broadcast_to(value, shape)[..., None, :, :] for value in values[1:]]
            nodes = gate[:, None, None]
            wanted = np.broadcast_to(values[0], shape)
        else:
            expanded = [np.broadcast_to(value, shape)[..., None] for value in values[1:]]
            nodes = gate
            wanted = np.broadcast_to(values[0][..., None, None], result)
        found = self.lookup(expanded[0], expanded[1], nodes, expanded[2], expanded[3], per_corner=per_corner)
        along = np.moveaxis(found.id if quantity == "id_w" else found.gm_id, -3, -1)  # (..., corner, temp, vgs)
        reasons = np.moveaxis(found.reason, -3, -1)
        scale = along
        with np.errstate(divide="ignore", invalid="ignore"):
            if quantity == "id_w":
                scale, wanted = np.log(along), np.where(wanted > 0, np.log(wanted), np.nan)
            index = crossing(scale, wanted)
            low = np.take_along_axis(scale, np.maximum(index, 0)[..., None], -1)[..., 0]
            high = np.take_along_axis(scale, np.maximum(index, 0)[..., None] + 1, -1)[..., 0]
            fraction = np.where(high != low, (wanted - low) / (high - low), 0.0)
        start = np.maximum(index, 0)
        vgs = gate[start] + fraction * (gate[start + 1] - gate[start])
        off = reasons[..., 0]
        off = np.where(off == UNDEFINED, INSIDE, off)  # an undefined node only takes out the steps beside it
        reason = np.where(off != INSIDE, off, np.where(index < 0, NO_ZERO, INSIDE)).astype(np.int8)
        return Inverse(np.where(reason == INSIDE, vgs, np.nan), reason, along, found)

    # Single-point lookups that raise, for callers such as a report that want an error rather than a mask.

    def id_w(self, l, w, vgs, vds, vbs):
        """A per um of width."""
        return self.lookup(l, w, vgs, vds, vbs).require("id/W").id

    def gm_id(self, l, w, vgs, vds, vbs):
        """1/V"""
        return self.lookup(l, w, vgs, vds, vbs).require("gm/id").gm_id

    def gmb_id(self, l, w, vgs, vds, vbs):
        return self.lookup(l, w, vgs, vds, vbs).require("gmb/id").gmb_id

    def gds_id(self, l, w, vgs, vds, vbs):
        return self.lookup(l, w, vgs, vds, vbs).require("gds/id").gds_id

    def cgg_w(self, l, w, vgs, vds, vbs):
        """F per um of width: the gate's whole capacitance, overlaps included."""
        return self.lookup(l, w, vgs, vds, vbs).require("cgg/W").cgg

    def cgd_w(self, l, w, vgs, vds, vbs):
        """F per um of width of a single finger: intrinsic cgd plus the gate to drain overlap."""
        return self.lookup(l, w, vgs, vds, vbs).require("cgd/W").cgd_finger

    def cdd_w(self, l, w, vgs, vds, vbs):
        """F per um of width of a single finger: intrinsic cdd plus the gate to drain overlap and the drain
        junction."""
        return self.lookup(l, w, vgs, vds, vbs).require("cdd/W").cdd_finger

    def drain_parts(self, l, w, vgs, vds, vbs):
        """F per um of width: {cgd, cdd} intrinsic, which scale with the finger count, and {cgdol, cjd}, the
        gate to drain overlap and the drain junction of a single finger, which do not."""
        found = self.lookup(l, w, vgs, vds, vbs).require("the drain's capacitances")
        return {"cgd": found.cgd, "cdd": found.cdd, "cgdol": found.cgdol, "cjd": found.cjd}

    def ft(self, l, w, vgs, vds, vbs):
        """Hz, gm / (2 pi cgg) with the whole gate capacitance."""
        return self.lookup(l, w, vgs, vds, vbs).require("fT").ft

    def vgs_for(self, quantity, target, l, w, vds, vbs):
        """vgs_at() that raises for an element it masks."""
        if quantity == "id_w" and (np.asarray(target) <= 0).any():
            raise LutError(f"{self.device}: id/W must be above zero")
        found = self.vgs_at(quantity, target, l, w, vds, vbs)
        if found.inside.all():
            return found.vgs
        where = tuple(np.argwhere(~found.inside)[0])
        reason = int(found.reason[where])
        if reason != NO_ZERO:
            off = (found.lookup.reason >= 1) & (found.lookup.reason <= len(LOOKUP_AXES))
            raise found.lookup.error(f"{quantity} along VGS", among=off)
        gate = self.axes["vgs"]
        span = found.along[where]
        wanted = np.broadcast_to(np.asarray(target, dtype=float), found.vgs.shape[:-2])[where[:-2]]
        raise OutsideTable("vgs", f"{self.device}: no VGS from {gate[0]:g} to {gate[-1]:g} V gives {quantity} = "
                                  f"{wanted:g} at {self.corners[where[-2]]} and {self.temps[where[-1]]:g} C; the "
                                  f"table spans {np.nanmin(span):.4g} to {np.nanmax(span):.4g} there")


class Lookup:
    """Every quantity of a device per um of finger width at its points, NaN where an element is masked. reason
    says why (INSIDE where it is not)."""

    def __init__(self, table, columns, reason, arguments, per_corner):
        self.table, self.columns, self.reason = table, columns, reason
        self.arguments, self.per_corner = arguments, per_corner

    @property
    def inside(self):
        return self.reason == INSIDE

    def _column(self, name):
        return self.columns[..., COLUMNS.index(name)]

    @functools.cached_property
    def id(self):
        """A/um"""
        return np.exp(self._column("log_id"))

    @property
    def gm_id(self):
        return self._column("gm_id")

    @property
    def gmb_id(self):
        return self._column("gmb_id")

    @functools.cached_property
    def gds_id(self):
        return np.exp(self._column("log_gds_id"))

    @property
    def gm(self):
        """S/um"""
        return self.gm_id * self.id

    @property
    def gmb(self):
        return self.gmb_id * self.id

    @property
    def gds(self):
        return self.gds_id * self.id

    @functools.cached_property
    def cgg(self):
        """F/um, overlaps included"""
        return np.exp(self._column("log_cgg"))

    @functools.cached_property
    def cgdol(self):
        """F/um, the gate to drain overlap of a single finger"""
        return np.exp(self._column("log_cgdol"))

    @functools.cached_property
    def cjd(self):
        """F/um, the drain junction of a single finger"""
        return np.exp(self._column("log_cjd"))

    @functools.cached_property
    def gjs(self):
        """S/um, the source junction's conductance, positive for both devices"""
        return np.exp(self._column("log_gjs"))

    @functools.cached_property
    def cgd_finger(self):
        """F/um, intrinsic cgd with the single finger's overlap"""
        return np.exp(self._column("log_cgd"))

    @functools.cached_property
    def cdd_finger(self):
        """F/um, intrinsic cdd with the single finger's overlap and junction"""
        return np.exp(self._column("log_cdd"))

    @property
    def cgd(self):
        """F/um, intrinsic"""
        return self.cgd_finger - self.cgdol

    @property
    def cdd(self):
        """F/um, intrinsic"""
        return self.cdd_finger - self.cgdol - self.cjd

    @property
    def ft(self):
        """Hz, gm / (2 pi cgg)"""
        return self.gm / (2 * math.pi * self.cgg)

    def error(self, what="the lookup", name=None, among=None):
        """The error of the first masked element (of those in among, where it is given), naming the device, the
        axis or node, the value and the corner, or None."""
        masked = ~self.inside if among is None else ~self.inside & among
        if not masked.any():
            return None
        table = self.table
        where = tuple(np.argwhere(masked)[0])
        reason = int(self.reason[where])
        device = f"{name} ({table.device})" if name else table.device
        corner = (f"at {table.corners[where[-2]]} and {table.temps[where[-1]]:g} C" if self.per_corner
                  else "at every corner")
        point = [float(argument[where]) for argument in self.arguments]
        if reason == UNDEFINED:
            place = ", ".join(f"{axis} = {value:g} {UNITS_OF[axis]}" for axis, value in zip(LOOKUP_AXES, point))
            return LutError(f"{device}: id, gds or a capacitance is not positive or a stored value is NaN at a node "
                            f"next to {place} at {table.corners[where[-2]]} and {table.temps[where[-1]]:g} C, so "
                            f"{what} is undefined there ({table.path})")
        axis = LOOKUP_AXES[reason - 1]
        low, high, unit = table.axes[axis][0], table.axes[axis][-1], UNITS_OF[axis]
        return OutsideTable(axis, f"{device}: {axis} = {point[reason - 1]:g} {unit} is outside the table's {low:g} "
                                  f"to {high:g} {unit} {corner} ({table.path})")

    def require(self, what="the lookup", name=None):
        """This lookup, or the error of its first masked element."""
        error = self.error(what, name)
        if error:
            raise error
        return self


@dataclasses.dataclass
class Inverse:
    vgs: np.ndarray  # V, NaN where masked
    reason: np.ndarray
    along: np.ndarray  # the quantity at each VGS node of the table, on a last axis
    lookup: "Lookup"  # the device at each VGS node, on the axis before the corners

    @property
    def inside(self):
        return self.reason == INSIDE


@dataclasses.dataclass
class Solution:
    x: np.ndarray  # NaN where masked
    reason: np.ndarray
    evaluations: int  # calls of the function, each over all elements

    @property
    def inside(self):
        return self.reason == INSIDE


def solve(function, low, high, tolerance=1e-7, steps=60):
    """The zero of function(x) -> (residual, slope, reason) in [low, high], element by element over arrays. A Newton
    step with the function's own slope (or the bracket's secant where the slope is None) is taken where it stays
    inside the bracket and shrinks it fast enough, and a bisection otherwise. An element with no sign change in its
    bracket, or whose lookup is masked at any step, is masked with its reason and takes only itself out."""
    low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(low, high))
    if low.size == 0:
        raise LutError("solve: the bracket is empty, so there is nothing to solve")
    f_low, _, reason_low = function(low)
    f_high, _, reason_high = function(high)
    evaluations = 2
    shape = np.broadcast_shapes(low.shape, np.shape(f_low), np.shape(f_high))
    low, high, f_low, f_high = (np.array(np.broadcast_to(value, shape)) for value in (low, high, f_low, f_high))
    reason = np.array(np.broadcast_to(first_reason(reason_low, reason_high), shape), dtype=np.int8)
    with np.errstate(invalid="ignore"):
        reason[(reason == INSIDE) & ~(f_low * f_high <= 0)] = NO_ZERO
    x = np.where(f_high == 0, high, low)
    active = (reason == INSIDE) & (f_low != 0) & (f_high != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        x = np.where(active, low - f_low * (high - low) / (f_high - f_low), x)
    step = np.abs(high - low)
    for _ in range(steps):
        if not active.any():
            break
        f, slope, found = function(x)
        evaluations += 1
        f, found = (np.broadcast_to(value, shape) for value in (f, found))
        lost = active & ((found != INSIDE) | ~np.isfinite(f))
        reason[lost] = np.where(found != INSIDE, found, UNDEFINED)[lost]
        active &= ~lost
        settled = active & (f == 0)
        same = active & (np.sign(f) == np.sign(f_low))
        other = active & ~same
        low, f_low = np.where(same, x, low), np.where(same, f, f_low)
        high, f_high = np.where(other, x, high), np.where(other, f, f_high)
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = (f_high - f_low) / (high - low) if slope is None else np.broadcast_to(slope, shape)
            newton = x - f / slope
            slow = np.abs(2 * f) > np.abs(step * slope)
        bisect = ~np.isfinite(newton) | (newton <= np.minimum(low, high)) | (newton >= np.maximum(low, high)) | slow
        middle = (low + high) / 2
        moved = np.where(bisect, middle, newton)
        step = np.where(active, np.abs(moved - x), step)
        settled |= active & ((step < tolerance) | (np.abs(high - low) < tolerance))
        x = np.where(active & ~(f == 0), moved, x)
        active &= ~settled
    reason[active] = UNSETTLED
    return Solution(np.where(reason == INSIDE, x, np.nan), reason, evaluations)


def solve_system(function, low, high, start=None, tolerance=1e-7, steps=40, step=1e-4):
    """The zero of n coupled residuals, function(x) -> (residuals, reason) with x and the residuals of shape
    (n, ...), inside the box [low, high], element by element over the trailing axes. Each step is a Newton step on
    a forward-difference Jacobian, cut back by halves until the residuals, each scaled by its largest slope, fall,
    and kept inside the box. An element whose lookup is masked at any step, or that does not settle, is masked with
    its reason and takes only itself out."""
    low, high = (np.array(value, dtype=float) for value in np.broadcast_arrays(low, high))
    if low.ndim < 1 or low.shape[0] == 0:
        raise LutError("solve_system: there is no unknown to solve for")
    count = low.shape[0]
    x = np.array((low + high) / 2 if start is None else np.broadcast_to(start, low.shape), dtype=float)
    x = np.clip(x, low, high)
    residual, reason = function(x)
    evaluations = 1
    shape = np.broadcast_shapes(x.shape, np.shape(residual))
    x, low, high = (np.array(np.broadcast_to(value, shape)) for value in (x, low, high))
    residual = np.array(np.broadcast_to(residual, shape))
    reason = np.array(np.broadcast_to(reason, shape[1:]), dtype=np.int8)
    active = reason == INSIDE
    scale = None
    for _ in range(steps):
        lost = active & ~np.isfinite(residual).all(axis=0)
        reason[lost] = UNDEFINED
        active &= ~lost
        if not active.any():
            break

        # the Jacobian, one column an unknown, stepping away from the nearer end of the box
        jacobian = np.empty(shape[1:] + (count, count))
        for column in range(count):
            moved = x.copy()
            sign = np.where(x[column] + step <= high[column], 1.0, -1.0)
            moved[column] = x[column] + sign * step
            shifted, found = function(moved)
            evaluations += 1
            reason[active & (found != INSIDE)] = np.broadcast_to(found, shape[1:])[active & (found != INSIDE)]
            active &= found == INSIDE
            jacobian[..., :, column] = np.moveaxis((shifted - residual) / (sign * step), 0, -1)
        if scale is None:
            scale = np.moveaxis(np.abs(jacobian).max(axis=-1), -1, 0) * 0.01
            scale = np.where(scale > 0, scale, 1.0)
        merit = np.abs(residual / scale).max(axis=0)
        with np.errstate(all="ignore"):
            usable = active & np.isfinite(jacobian).all(axis=(-2, -1)) & (np.abs(np.linalg.det(
                np.where(np.isfinite(jacobian), jacobian, 0.0))) > 0)
            solid = np.where(usable[..., None, None], jacobian, np.eye(count))
            change = np.moveaxis(np.linalg.solve(solid, -np.moveaxis(residual, 0, -1)[..., None])[..., 0], -1, 0)
        reason[active & ~usable] = UNSETTLED
        active &= usable
        small = active & (np.abs(change).max(axis=0) < tolerance)
        active &= ~small

        # halve the step until the scaled residuals fall
        taken = np.zeros(shape[1:], dtype=bool)
        fraction = np.ones(shape[1:])
        for _ in range(12):
            trial = np.where(active & ~taken, np.clip(x + fraction * change, low, high), x)
            trial_residual, found = function(trial)
            evaluations += 1
            with np.errstate(invalid="ignore"):
                better = active & ~taken & (found == INSIDE) & (np.abs(trial_residual / scale).max(axis=0) < merit)
            x = np.where(better, trial, x)
            residual = np.where(better, trial_residual, residual)
            taken |= better
            fraction = np.where(taken, fraction, fraction / 2)
            if not (active & ~taken).any():
                break
        settled = active & (np.abs(change).max(axis=0) * fraction < tolerance)
        stuck = active & ~taken & ~settled
        reason[stuck] = UNSETTLED
        active &= ~(settled | stuck)
        if not active.any():
            break
    reason[active] = UNSETTLED
    return Solution(np.where(reason == INSIDE, x, np.nan), reason, evaluations)


def crossing(values, target):
    """The index k of the highest interval [k, k + 1] along the last axis in which values reach target, or -1."""
    with np.errstate(invalid="ignore"):
        below = values[..., :-1] - target[..., None]
        above = values[..., 1:] - target[..., None]
        inside = below * above <= 0
    count = inside.shape[-1]
    last = count - 1 - np.argmax(inside[..., ::-1], axis=-1)
    return np.where(inside.any(axis=-1), last, -1)
