"""gm/ID lookup tables of the kit's LV devices: the sweep decks, the stored table and the lookups of the sizer."""

import concurrent.futures
import dataclasses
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
FULL = Grid(l=(0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0), w=(0.3, 0.5, 1.0, 2.0, 5.0),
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


class Table:
    """Lookups at (l, w, vgs, vds, vbs), with l and the finger width w in um, each broadcast over its arguments
    and given at every corner and temperature of the table: an array of shape (..., corner, temp)."""

    def __init__(self, path):
        import xarray
        from scipy.interpolate import RegularGridInterpolator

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
            self._interpolators = {}
            grid = (np.log(self.axes["l"]), np.log(self.axes["w"]), self.axes["vgs"], self.axes["vds"],
                    self.axes["vbs"])

            def keep(name, plane):
                """The plane in single precision, with corner and temperature moved last for the interpolator."""
                plane = np.ascontiguousarray(np.moveaxis(plane.astype(np.float32, copy=False), (0, 1), (-2, -1)))
                self._interpolators[name] = RegularGridInterpolator(grid, plane, method="linear")

            def read(name):
                return dataset[name].values.astype(np.float32, copy=False)

            # Ratios and whole capacitances are formed on the grid. Those that are positive by nature are kept as
            # logarithms, which follows power laws in l and w and the exponential current of weak inversion. gm and
            # gmb turn slightly negative at a few nodes, so their ratios stay linear. Where a logged quantity is not
            # positive the node is marked in the one mask, and a lookup that gives a marked node any weight is
            # refused. A NaN in its place would also spoil exact lookups at the neighbouring nodes, because the
            # interpolator multiplies it by a weight of 0.
            undefined = np.zeros(dataset["id"].shape, dtype=bool)

            def logged(name, plane):
                nonlocal undefined
                positive = plane > 0
                undefined |= ~positive
                keep(name, np.log(np.where(positive, plane, np.float32(1.0))))

            current = read("id")
            safe = np.where(current > 0, current, np.float32(1.0))
            logged("log_id", current)
            del current
            logged("log_gds_id", read("gds") / safe)
            for name in ("gm", "gmb"):
                keep(f"{name}_id", read(name) / safe)
            del safe
            logged("log_cgg", read("cgg"))
            overlap, junction = read("cgdol"), read("cjd")
            logged("log_cgdol", overlap)
            logged("log_cjd", junction)
            logged("log_cgd", read("cgd") + overlap)
            logged("log_cdd", read("cdd") + overlap + junction)
            del overlap, junction
            keep("undefined", undefined.astype(np.float32))
            del undefined

    def _points(self, arguments):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in arguments))
        clipped = []
        for name, array in zip(LOOKUP_AXES, arrays):
            axis = self.axes[name]
            low, high = axis[0], axis[-1]
            unit = UNITS_OF[name]
            bad = ~np.isfinite(array) | (array < low - SNAP) | (array > high + SNAP)
            if bad.any():
                value = array[bad].flat[0]
                raise OutsideTable(name, f"{self.device}: {name} = {value:g} {unit} is outside the table's "
                                         f"{low:g} to {high:g} {unit} ({self.path})")
            clipped.append(np.clip(array, low, high))
        clipped[0], clipped[1] = np.log(clipped[0]), np.log(clipped[1])
        return np.stack(clipped, axis=-1), arrays[0].shape

    def _plane(self, name, arguments, what):
        points, shape = self._points(arguments)
        points = points.reshape(-1, len(LOOKUP_AXES))
        size = shape + (len(self.corners), len(self.temps))
        result = self._interpolators[name](points).reshape(size)
        touched = self._interpolators["undefined"](points).reshape(size) > 0
        if touched.any():
            where = np.argwhere(touched)[0]
            point = [np.broadcast_to(np.asarray(value, dtype=float), shape)[tuple(where[:-2])]
                     for value in arguments]
            place = ", ".join(f"{axis} = {value:g} {UNITS_OF[axis]}" for axis, value in zip(LOOKUP_AXES, point))
            raise LutError(f"{self.device}: id, gds or a capacitance is not positive at a node next to {place} "
                           f"at {self.corners[where[-2]]} and {self.temps[where[-1]]:g} C, so {what} is undefined "
                           f"there ({self.path})")
        return result

    def id_w(self, l, w, vgs, vds, vbs):
        """A per um of width."""
        return np.exp(self._plane("log_id", (l, w, vgs, vds, vbs), "id/W"))

    def gm_id(self, l, w, vgs, vds, vbs):
        """1/V"""
        return self._plane("gm_id", (l, w, vgs, vds, vbs), "gm/id")

    def gmb_id(self, l, w, vgs, vds, vbs):
        return self._plane("gmb_id", (l, w, vgs, vds, vbs), "gmb/id")

    def gds_id(self, l, w, vgs, vds, vbs):
        return np.exp(self._plane("log_gds_id", (l, w, vgs, vds, vbs), "gds/id"))

    def cgg_w(self, l, w, vgs, vds, vbs):
        """F per um of width: the gate's whole capacitance, overlaps included."""
        return np.exp(self._plane("log_cgg", (l, w, vgs, vds, vbs), "cgg/W"))

    def cgd_w(self, l, w, vgs, vds, vbs):
        """F per um of width of a single finger: intrinsic cgd plus the gate to drain overlap."""
        return np.exp(self._plane("log_cgd", (l, w, vgs, vds, vbs), "cgd/W"))

    def cdd_w(self, l, w, vgs, vds, vbs):
        """F per um of width of a single finger: intrinsic cdd plus the gate to drain overlap and the drain
        junction."""
        return np.exp(self._plane("log_cdd", (l, w, vgs, vds, vbs), "cdd/W"))

    def drain_parts(self, l, w, vgs, vds, vbs):
        """F per um of width: {cgd, cdd} intrinsic, which scale with the finger count, and {cgdol, cjd}, the
        gate to drain overlap and the drain junction of a single finger, which do not."""
        arguments = (l, w, vgs, vds, vbs)
        overlap = np.exp(self._plane("log_cgdol", arguments, "cgdol/W"))
        junction = np.exp(self._plane("log_cjd", arguments, "cjd/W"))
        return {"cgd": self.cgd_w(*arguments) - overlap, "cdd": self.cdd_w(*arguments) - overlap - junction,
                "cgdol": overlap, "cjd": junction}

    def ft(self, l, w, vgs, vds, vbs):
        """Hz, gm / (2 pi cgg) with the whole gate capacitance."""
        arguments = (l, w, vgs, vds, vbs)
        gm_w = self.gm_id(*arguments) * self.id_w(*arguments)
        return gm_w / (2 * math.pi * self.cgg_w(*arguments))

    def vgs_for(self, quantity, target, l, w, vds, vbs):
        """The VGS at which id_w or gm_id equals target, at every corner and temperature. Where the target is met
        twice along VGS, the higher VGS is taken, which is the usual branch of gm/id."""
        if quantity not in ("id_w", "gm_id"):
            raise LutError(f"the table is inverted along VGS for id_w or gm_id, not {quantity!r}")
        target, l, w, vds, vbs = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                       for value in (target, l, w, vds, vbs)))
        gate = self.axes["vgs"]
        expand = [value[..., None] for value in (l, w, vds, vbs)]
        along = getattr(self, quantity)(expand[0], expand[1], gate, expand[2], expand[3])  # (..., vgs, corner, temp)
        along = np.moveaxis(along, -3, -1)  # (..., corner, temp, vgs)
        wanted = np.broadcast_to(target[..., None, None], along.shape[:-1])
        if quantity == "id_w":
            if (wanted <= 0).any():
                raise LutError(f"{self.device}: id/W must be above zero")
            along, wanted = np.log(along), np.log(wanted)
        index = crossing(along, wanted)
        if (index < 0).any():
            where = tuple(np.argwhere(index < 0)[0])
            span = along[where]
            if quantity == "id_w":
                span = np.exp(span)
            raise OutsideTable("vgs", f"{self.device}: no VGS from {gate[0]:g} to {gate[-1]:g} V gives {quantity} = "
                                      f"{target[where[:-2]]:g} at {self.corners[where[-2]]} and "
                                      f"{self.temps[where[-1]]:g} C; the table spans {span.min():.4g} to "
                                      f"{span.max():.4g} there")
        low = np.take_along_axis(along, index[..., None], -1)[..., 0]
        high = np.take_along_axis(along, index[..., None] + 1, -1)[..., 0]
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(high != low, (wanted - low) / (high - low), 0.0)
        return gate[index] + fraction * (gate[index + 1] - gate[index])


def crossing(values, target):
    """The index k of the highest interval [k, k + 1] along the last axis in which values reach target, or -1."""
    below = values[..., :-1] - target[..., None]
    above = values[..., 1:] - target[..., None]
    inside = below * above <= 0
    count = inside.shape[-1]
    last = count - 1 - np.argmax(inside[..., ::-1], axis=-1)
    return np.where(inside.any(axis=-1), last, -1)
