"""analogsizer size --check: the sizer's predictions beside ngspice on xschem's netlist of the same sizes."""

import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import statistics
from pathlib import Path

import numpy as np
import yaml

from . import xschem
from .errors import InputError
from .files import read_text
from .ngspice import RunError, _text, figures, printed, run_bench
from .size import Handle, _keys, _line, _mapping, _number as size_number, _scalar, expression

KEYS = ("bench", "cell", "instance", "committed", "replica", "params", "figures", "devices", "cells")
SECTION_KEYS = ("committed", "benches", "signoff", "layout")
SIGNOFF_KEYS = ("report", "netlist", "pending", "figures", "samples")
FIGURE_KEYS = ("bench", "scale", "unit", "within")
SAMPLE_KEYS = ("row", "corners", "unit", "within")
LAYOUT_KEYS = ("gds", "cell", "within")
DEVICE_KEYS = ("corners", "quantities", "within")
UNITS = {"id": "A", "gm": "S", "gmb": "S", "gds": "S"}  # the lookups that a PSP operating point gives
PREFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
PENDING_KEY = "analogsizer:prediction:"  # a listed miss is a row of signoff/pending under this key and its figure
JOBS = 2
OPERATING_POINT = "operating_point.spice"
CONTROL = re.compile(r"(?ims)^\.control\s*$.*?^\.endc\s*$")


@dataclasses.dataclass
class Tolerance:
    """A share of ngspice's figure, or a difference in the figure's unit written with the prefix it was given in."""
    text: str
    relative: bool
    limit: float  # a fraction, or a difference in the figure's unit
    shown: float = 1.0  # the prefix's factor
    unit: str = ""

    def difference(self, predicted, simulated):
        if self.relative:
            return (predicted - simulated) / abs(simulated) if simulated else math.inf
        return predicted - simulated

    def holds(self, predicted, simulated):
        return abs(self.difference(predicted, simulated)) <= self.limit

    def describe(self, predicted, simulated):
        difference = self.difference(predicted, simulated)
        if self.relative:
            return f"{100 * difference:+.2f} %"
        return f"{difference / self.shown:+.3g} {self.unit}"


@dataclasses.dataclass
class Comparison:
    what: str  # a figure, or a device and a quantity such as "M3 gds"
    corner: str
    predicted: float
    simulated: float
    tolerance: str
    holds: bool
    unit: str = ""
    source: str = ""  # the bench's figure, or the instances of the operating point
    difference: str = ""
    deck: str = ""
    folder: Path | None = None  # of the ngspice run
    netlist: Path | None = None


@dataclasses.dataclass
class FigureCheck:
    name: str
    bench: str
    scale: float
    unit: str
    tolerance: Tolerance


@dataclasses.dataclass
class SampleCheck:
    name: str  # the description's sigma
    row: str  # signoff's row whose samples give the sigma
    corners: list
    unit: str
    tolerance: Tolerance


@dataclasses.dataclass
class SignoffPlan:
    report: Path
    netlist: Path
    pending: Path
    figures: list  # FigureCheck, bench as BENCH.NAME
    samples: list  # SampleCheck
    line: int


@dataclasses.dataclass
class LayoutCheck:
    name: str
    gds: Path
    cell: str
    tolerance: Tolerance


@dataclasses.dataclass
class Checks:
    committed: Path | None
    plans: list  # Plan, each run here
    signoff: SignoffPlan | None
    layouts: list  # LayoutCheck


@dataclasses.dataclass
class Plan:
    bench: Path
    cell: str
    instance: str
    committed: Path | None
    replica: dict  # instance in the deck: device whose side it copies
    params: dict  # .param name: Expression
    figures: list  # FigureCheck
    corners: list  # limits.Corner of the operating points
    quantities: list
    tolerance: Tolerance | None
    cells: dict = dataclasses.field(default_factory=dict)  # subcircuit: its instance under the bench's instance


# reading the check section

def tolerance(path, node, unit):
    text = str(_scalar(path, node, "within")).strip()
    match = re.fullmatch(r"([0-9.eE+-]+)\s*(\S*)", text)
    try:
        limit = float(match[1]) if match else math.nan
    except ValueError:
        limit = math.nan
    if not math.isfinite(limit) or limit < 0:
        raise InputError(path, _line(node), f"within: {text!r} is not a tolerance such as '10 %' or '1 mV'")
    given = match[2]
    if given == "%":
        return Tolerance(text, True, limit / 100)
    if given == "points":
        return Tolerance(text, False, limit, 1.0, "points")
    prefix = given[:-len(unit)] if unit and given.endswith(unit) else None
    if prefix not in PREFIXES:
        raise InputError(path, _line(node), f"within: {text!r} must be a share in % of ngspice's figure, or a "
                                            f"difference in {unit or 'the unit of the figure'} with its prefix")
    return Tolerance(text, False, limit * PREFIXES[prefix], PREFIXES[prefix], given)


def _path(path, node, what, kind):
    value = _scalar(path, node, what)
    if not isinstance(value, str) or not value:
        raise InputError(path, _line(node), f"{what} must be a path")
    if not Path(value).is_file():
        raise InputError(path, _line(node), f"{what}: no such {kind} {value}")
    return Path(value)


def _number(path, node, what):
    """A number other than zero."""
    number = size_number(path, node, what)
    if number == 0:
        raise InputError(path, _line(node), f"{what} must be a number other than 0")
    return number


def _name(path, node, what):
    value = _scalar(path, node, what)
    if not isinstance(value, str) or not re.fullmatch(r"\w+", value):
        raise InputError(path, _line(node), f"{what} must be a name, not {value!r}")
    return value


def _names(path, node, what, allowed):
    listed = yaml.safe_load(yaml.serialize(node))
    if not isinstance(listed, list) or not listed or any(name not in allowed for name in listed):
        raise InputError(path, _line(node), f"{what} must list some of {', '.join(allowed)}")
    return listed


def read_checks(description):
    """The Checks of a description's check section, every fault named by file and line before anything runs. A
    section of one bench is written flat; a section of several has committed, benches, signoff and layout."""
    path, node = description.path, description.check
    if node is None:
        raise InputError(path, 1, "there is no check section, so nothing can be compared")
    keys = _mapping(path, node, "check")
    entry = {key: value for key, _, value in keys}
    lines = {key: line for key, line, _ in keys}
    if not set(entry) & {"benches", "signoff", "layout"}:
        committed = _committed(path, entry)
        return Checks(committed, [_bench(description, node, entry, committed)], None, [])
    _keys(path, _line(node), "check", entry, SECTION_KEYS, ("committed",))
    committed = _committed(path, entry)
    plans = []
    if "benches" in entry:
        if not isinstance(entry["benches"], yaml.SequenceNode) or not entry["benches"].value:
            raise InputError(path, _line(entry["benches"]), "check: benches must be a list of benches")
        for item in entry["benches"].value:
            found = {key: value for key, _, value in _mapping(path, item, "a bench")}
            if "committed" in found:
                raise InputError(path, _line(found["committed"]), "check: committed is given once, for every bench")
            plans.append(_bench(description, item, found, committed))
    signoff = _signoff(description, entry["signoff"], lines.get("signoff")) if "signoff" in entry else None
    layouts = []
    for name, line, value in _mapping(path, entry["layout"], "check: layout") if "layout" in entry else []:
        if name not in description.figures:
            raise InputError(path, line, f"check: {name} is no figure of the description")
        item = {key: found for key, _, found in _mapping(path, value, f"layout {name}")}
        _keys(path, line, f"layout {name}", item, LAYOUT_KEYS, LAYOUT_KEYS)
        gds = _scalar(path, item["gds"], f"{name}: gds")
        if not isinstance(gds, str) or not gds.endswith(".gds"):
            raise InputError(path, _line(item["gds"]), f"{name}: gds must be the path of a .gds file")
        tolerance_of = tolerance(path, item["within"], "um2")
        layouts.append(LayoutCheck(name, Path(gds), _name(path, item["cell"], f"{name}: cell"), tolerance_of))
    return Checks(committed, plans, signoff, layouts)


def _committed(path, entry):
    return _path(path, entry["committed"], "check: committed", "sizes file") if "committed" in entry else None


def _figure_checks(description, path, node, what, bench_name):
    """FigureCheck of each entry of a figures mapping."""
    checks = []
    known = set(description.figures) | set(description.node_names())
    for name, line, value in _mapping(path, node, what):
        if name not in known:
            raise InputError(path, line, f"check: {name} is no node or figure of the description")
        item = {key: found for key, _, found in _mapping(path, value, f"check {name}")}
        _keys(path, line, f"check {name}", item, FIGURE_KEYS, ("bench", "within"))
        unit = str(_scalar(path, item["unit"], f"{name}: unit")) if "unit" in item else ""
        scale = _number(path, item["scale"], f"{name}: scale") if "scale" in item else 1.0
        checks.append(FigureCheck(name, bench_name(path, item["bench"], f"{name}: bench"), scale, unit,
                                  tolerance(path, item["within"], unit)))
    if not checks:
        raise InputError(path, _line(node), f"{what} names no figure")
    return checks


def _bench(description, node, entry, committed):
    """The Plan of one bench run here at every corner."""
    path = description.path
    _keys(path, _line(node), "check", entry, KEYS, ("bench", "cell", "instance"))
    if "figures" not in entry and "devices" not in entry:
        raise InputError(path, _line(node), "check: a bench needs figures, devices or both")

    # the bench
    bench = _path(path, entry["bench"], "check: bench", "bench deck")
    deck = read_text(bench, "bench deck")
    cell = _name(path, entry["cell"], "check: cell")
    instance = _name(path, entry["instance"], "check: instance")
    if not re.search(rf"(?im)^{instance}\s.*\s{cell}\s*$", deck):
        raise InputError(path, _line(entry["instance"]), f"check: {bench} has no instance {instance} of {cell}")
    if len(CONTROL.findall(deck)) != 1:
        raise InputError(path, _line(entry["bench"]), f"check: {bench} must hold exactly one .control block, "
                                                      f"which the operating point's replaces")

    replica = {}
    for name, line, value in _mapping(path, entry["replica"], "check: replica") if "replica" in entry else []:
        device = _scalar(path, value, f"replica {name}")
        if device not in description.devices:
            raise InputError(path, line, f"replica {name}: {device!r} is no device of the description")
        if not re.search(rf"(?im)^{re.escape(name)}\s.*\bw=\S+\s+l=\S+\s+ng=\S+", deck):
            raise InputError(path, line, f"replica {name}: {bench} has no line {name} with w=, l= and ng=")
        replica[name] = device

    params = {}
    for name, _, value in _mapping(path, entry["params"], "check: params") if "params" in entry else []:
        params[name] = expression(path, value, f"param {name}")
    cells = {}
    for name, _, value in _mapping(path, entry["cells"], "check: cells") if "cells" in entry else []:
        cells[name] = _name(path, value, f"cell {name}")

    # figures at every corner
    checks = _figure_checks(description, path, entry["figures"], "check: figures", _name) \
        if "figures" in entry else []

    # devices at their operating points
    corners, quantities, shared = [], [], None
    if "devices" in entry:
        item = {key: found for key, _, found in _mapping(path, entry["devices"], "check: devices")}
        _keys(path, _line(entry["devices"]), "check: devices", item, DEVICE_KEYS, DEVICE_KEYS)
        corners_of = {corner.name: corner for corner in description.corners}
        corners = [corners_of[name] for name in _names(path, item["corners"], "devices: corners", corners_of)]
        quantities = _names(path, item["quantities"], "devices: quantities", UNITS)
        shared = tolerance(path, item["within"], "")
        if not shared.relative:
            raise InputError(path, _line(item["within"]), "devices: within must be a share in % of ngspice's figure")
    return Plan(bench, cell, instance, committed, replica, params, checks, corners, quantities, shared, cells)


def _signoff_figure(path, node, what):
    value = _scalar(path, node, what)
    if not isinstance(value, str) or not re.fullmatch(r"\w+\.\w+", value):
        raise InputError(path, _line(node), f"{what} must be BENCH.NAME as signoff's benches print it, not {value!r}")
    return value


def _signoff(description, node, key_line):
    """The SignoffPlan: figures that signoff run leaves in its folder, read instead of run again."""
    path = description.path
    entry = {key: value for key, _, value in _mapping(path, node, "check: signoff")}
    _keys(path, key_line, "check: signoff", entry, SIGNOFF_KEYS, ("report", "netlist", "pending"))
    report, netlist, pending = (Path(str(_scalar(path, entry[key], f"signoff: {key}"))) for key in
                                ("report", "netlist", "pending"))
    figures = _figure_checks(description, path, entry["figures"], "check: signoff: figures", _signoff_figure) \
        if "figures" in entry else []
    samples = []
    corners_of = {corner.name for corner in description.corners}
    for name, line, value in _mapping(path, entry["samples"], "check: signoff: samples") if "samples" in entry else []:
        if name not in description.figures:
            raise InputError(path, line, f"check: {name} is no figure of the description")
        item = {key: found for key, _, found in _mapping(path, value, f"samples {name}")}
        _keys(path, line, f"samples {name}", item, SAMPLE_KEYS, SAMPLE_KEYS)
        unit = str(_scalar(path, item["unit"], f"{name}: unit"))
        samples.append(SampleCheck(name, _name(path, item["row"], f"{name}: row"),
                                   _names(path, item["corners"], f"{name}: corners", corners_of), unit,
                                   tolerance(path, item["within"], unit)))
    return SignoffPlan(report, netlist, pending, figures, samples, key_line)


# the decks

def _deck_text(block, plan):
    """The bench with each replica drawn as the whole side of its device."""
    text = read_text(plan.bench, "bench deck")
    for name, device in plan.replica.items():
        geometry = block.geometry[device]
        drawn = {"w": f"{geometry.side:g}u", "l": f"{geometry.l:g}u", "ng": str(geometry.ng * geometry.units)}

        def resize(match):
            return re.sub(r"\b(w|l|ng)=\S+", lambda key: f"{key[1]}={drawn[key[1]]}", match[0])
        text = re.sub(rf"(?im)^{re.escape(name)}\s.*$", resize, text, count=1)
    return text


def _sides(block, plan):
    """{device: ngspice names of the side-A instances under the bench's instance}."""
    found = {}
    for spec in block.description.devices.values():
        if spec.capacitor or (spec.cell != plan.cell and spec.cell not in plan.cells):
            continue
        # xschem names the instance of sizes entry M1A XM1A, and of its units XM3A1 to XM3A4
        first = "x" + spec.instances[0].lower()
        names = [first] if spec.units == 1 else [f"{first}{unit}" for unit in range(1, spec.units + 1)]
        path = ".".join([plan.instance.lower()] + ([plan.cells[spec.cell].lower()] if spec.cell != plan.cell else []))
        found[spec.name] = [f"@n.{path}.{name}.n{spec.model}" for name in names]
    return found


def _printed(device, quantity):
    return f"{quantity}_{device.lower()}"


def _operating_point_text(deck, sides, quantities):
    """The bench with its .control replaced by an op that prints each quantity summed over one side."""
    lines = ["op"]
    for device, names in sides.items():
        for quantity in quantities:
            psp = "ids" if quantity == "id" else quantity
            lines.append(f"let {_printed(device, quantity)} = " + " + ".join(f"{name}[{psp}]" for name in names))
    lines.append("print " + " ".join(_printed(device, quantity) for device in sides for quantity in quantities))
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    return CONTROL.sub(lambda _: control, deck, count=1)


def _params(block, plan):
    """{corner name: {.param name: text}}, evaluated before the runs because a Block is not safe across threads."""
    found = {}
    for place, corner in block.names.items():
        found[corner] = {}
        for name, formula in plan.params.items():
            value = np.broadcast_to(block.evaluate(formula, f"param {name}"), block.shape)[place]
            found[corner][name] = f"{float(value):.6g}"
    return found


def netlist_of(plan, sizes_path, build):
    """xschem's netlist of the cell with these sizes: the Makefile's for the committed sizes, otherwise one
    written and netlisted under build."""
    made = None
    if plan.committed is not None and Path(sizes_path).resolve() == plan.committed.resolve():
        made = Path("build") / "netlist" / f"{plan.cell}.spice"
    parts = [Path("xschem") / f"{cell}.sch" for cell in plan.cells] + [Path("xschem") / f"{plan.cell}.sch"]
    return xschem.sized_netlist(parts, sizes_path, build, made)


# the runs

def run(block, sizes_path, build=None, jobs=JOBS):
    """[Comparison] of every figure of the check section at every corner, of every device at the corners of its
    operating points, of signoff's figures and samples, and of the drawn layouts. A failed run, a missing figure,
    a stale signoff report or a NaN is a RunError."""
    checks = read_checks(block.description)
    build = Path(build) if build else Path("build") / "size" / "check" / block.description.block
    read = _read_signoff(block, checks, sizes_path) if checks.signoff else None
    comparisons = []
    for plan in checks.plans:
        comparisons += _run_plan(block, plan, sizes_path, build if len(checks.plans) == 1 else build / plan.bench.stem,
                                 jobs)
    if read is not None:
        comparisons += read
    for layout in checks.layouts:
        comparisons.append(_layout(block, layout))
    return comparisons


def _run_plan(block, plan, sizes_path, build, jobs):
    netlist = netlist_of(plan, sizes_path, build)

    # decks
    decks = build / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    bench = decks / plan.bench.name
    bench.write_text(_deck_text(block, plan))
    sides = _sides(block, plan)
    operating_point = decks / OPERATING_POINT
    if plan.corners:
        operating_point.write_text(_operating_point_text(bench.read_text(), sides, plan.quantities))
    params = _params(block, plan)

    # runs, one folder and one thread each
    def simulate(deck, folder, corner, names):
        output = run_bench(deck, folder, [netlist], (corner.process, corner.temp, corner.vdd), params[corner.name],
                           corner.cap)
        return figures(output, folder, names)

    wanted = [check.bench for check in plan.figures]
    operating = [_printed(device, quantity) for device in sides for quantity in plan.quantities]
    runs = [(bench, build / corner.name, corner, wanted) for corner in block.description.corners] if wanted else []
    runs += [(operating_point, build / f"op_{corner.name}", corner, operating) for corner in plan.corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, JOBS))) as pool:
        futures = {folder: pool.submit(simulate, deck, folder, corner, names) for deck, folder, corner, names in runs}
        results = {folder: future.result() for folder, future in futures.items()}

    # figures
    comparisons = []
    for check in plan.figures:
        predicted = block.at(check.name)
        for corner in block.description.corners:
            folder = build / corner.name
            comparisons.append(_compare(check.name, corner.name, predicted[corner.name],
                                        results[folder][check.bench] * check.scale, check.tolerance, check.unit,
                                        f"{plan.bench.stem} {check.bench}", bench, folder, netlist))

    # devices
    places = {name: place for place, name in block.names.items()}
    for device, names in sides.items():
        source = "PSP op of " + ", ".join(".".join(name.split(".")[2:-1]) for name in names)
        for quantity in plan.quantities:
            predicted = np.broadcast_to(block.whole(quantity, Handle(device)), block.shape)
            for corner in plan.corners:
                folder = build / f"op_{corner.name}"
                comparisons.append(_compare(f"{device} {quantity}", corner.name, float(predicted[places[corner.name]]),
                                            results[folder][_printed(device, quantity)], plan.tolerance,
                                            UNITS[quantity], source, operating_point, folder, netlist))
    return comparisons


# signoff's figures and the drawn layout

def _digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None


def _log(path):
    """The text of a file that signoff run leaves; a missing one is a RunError."""
    try:
        return _text(path, "file of signoff run")
    except RunError as error:
        raise RunError(f"{error}; signoff run leaves it") from None


def _read_signoff(block, checks, sizes_path):
    """Comparisons of the figures and samples that signoff run left in its folder, which must be of the committed
    sizes' netlist as it stands."""
    plan, description = checks.signoff, block.description
    if checks.committed is None or Path(sizes_path).resolve() != checks.committed.resolve():
        raise InputError(description.path, plan.line, f"check: signoff's figures are those of the committed sizes "
                                                      f"{checks.committed}, not of {sizes_path}")
    try:
        report = json.loads(_log(plan.report))
    except json.JSONDecodeError as error:
        raise RunError(f"{plan.report}: not JSON ({error})") from None
    recorded = report.get("inputs", {}).get(str(plan.netlist)) if isinstance(report, dict) else None
    if recorded is None:
        raise RunError(f"{plan.report}: signoff's run names no input {plan.netlist}")
    if recorded != _digest(plan.netlist):
        raise RunError(f"{plan.report}: signoff ran on another {plan.netlist} than the one built now; run signoff "
                       f"again")
    folder = plan.report.parent / "spec"
    comparisons = []
    for check in plan.figures:
        bench, name = check.bench.split(".")
        predicted = block.at(check.name)
        for corner in description.corners:
            where = folder / bench / corner.name
            log = where / "run.log" if (where / "run.log").exists() else where / "command.log"
            values = printed(_log(log)).get(name)
            if not values:
                raise RunError(f"{log}: signoff's {bench} bench printed no {name}")
            # a figure printed for each side is judged by its lesser side, as signoff judges the row
            comparisons.append(_compare(check.name, corner.name, predicted[corner.name], min(values) * check.scale,
                                        check.tolerance, check.unit, f"signoff {check.bench}", plan.report,
                                        where, plan.netlist))

    samples = _samples(folder / "values.csv") if plan.samples else {}
    for check in plan.samples:
        predicted = block.at(check.name)
        for corner in check.corners:
            values, statistic = samples.get((check.row, corner), ([], None))
            if statistic == "samples" and len(values) >= 2:
                sigma = statistics.stdev(values)
            elif statistic == "3sigma" and len(values) == 2:
                sigma = (max(values) - min(values)) / 6
            else:
                raise RunError(f"{folder / 'values.csv'}: no samples of row {check.row} at {corner}")
            comparisons.append(_compare(check.name, corner, predicted[corner], sigma, check.tolerance, check.unit,
                                        f"signoff {check.row}, sigma of " + (f"{len(values)} sampled values"
                                                                             if statistic == "samples"
                                                                             else "its mean +- 3 sigma"),
                                        plan.report, folder, plan.netlist))
    return comparisons


SAMPLE = re.compile(r"^(\w+) sample \d+$")
THREE_SIGMA = re.compile(r"^(\w+), 3sigma of \d+ samples$")


def _samples(path):
    """{(row, corner): ([values], 'samples' or '3sigma')} of signoff's values.csv."""
    found = {}
    try:
        rows = list(csv.DictReader(_log(path).splitlines()))
    except csv.Error as error:
        raise RunError(f"{path}: {error}") from None
    for number, row in enumerate(rows, 2):
        if not isinstance(row.get("where"), str) or not isinstance(row.get("row"), str):
            raise RunError(f"{path}:{number}: not a row of signoff's values")
        for pattern, kind in ((SAMPLE, "samples"), (THREE_SIGMA, "3sigma")):
            match = pattern.match(row["where"])
            if not match:
                continue
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: {row['value']!r} is not a number") from None
            found.setdefault((row["row"], match[1]), ([], kind))[0].append(value)
    return found


def _layout(block, check):
    """The drawn cell's bounding box against the figure, which follows the geometry alone."""
    import klayout.db as db

    if not check.gds.is_file():
        raise RunError(f"{check.gds}: no such GDS; make gds writes it")
    layout = db.Layout()
    layout.read(str(check.gds))
    cell = layout.cell(check.cell)
    if cell is None:
        raise RunError(f"{check.gds}: no cell {check.cell}")
    drawn = cell.dbbox().area()
    corner = block.description.corners[0].name
    return _compare(check.name, corner, block.at(check.name)[corner], drawn, check.tolerance, "um2",
                    f"bounding box of {check.cell}", check.gds, check.gds.parent, check.gds)


# listed misses

def listed(block, comparisons):
    """(misses off the list, [pending rows that list no miss now]) against the rows of signoff/pending under
    analogsizer:prediction:BLOCK:FIGURE, whose reason names each corner that misses. Without a signoff section
    every miss is off the list."""
    missed = misses(comparisons)
    checks = read_checks(block.description)
    if checks.signoff is None:
        return missed, []
    prefix = f"{PENDING_KEY}{block.description.block}:"
    rows = {}
    for number, line in enumerate(_log(checks.signoff.pending).splitlines(), 1):
        words = line.split(None, 1)
        if words and words[0].startswith(prefix):
            rows[words[0][len(prefix):]] = words[1] if len(words) > 1 else ""
    unlisted, used = [], set()
    for item in missed:
        key = item.what.replace(" ", "_")
        if key in rows and re.search(rf"\b{re.escape(item.corner)}\b", rows[key]):
            used.add(key)
        else:
            unlisted.append(item)
    return unlisted, [f"{prefix}{key}" for key in rows if key not in used]


def _compare(what, corner, predicted, simulated, tolerance, unit, source, deck, folder, netlist):
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise RunError(f"{what} at {corner}: predicted {predicted} against simulated {simulated}, not a number")
    return Comparison(what, corner, predicted, simulated, tolerance.text, tolerance.holds(predicted, simulated),
                      unit, source, tolerance.describe(predicted, simulated), deck.name, folder, netlist)


# the report

def misses(comparisons):
    return [comparison for comparison in comparisons if not comparison.holds]


def markdown(comparisons):
    missed = misses(comparisons)
    ran = [item for item in comparisons if item.deck.endswith(".spice")]
    read = sorted({str(item.deck) for item in comparisons if item.deck == "report.json"})
    drawn = sorted({str(item.netlist) for item in comparisons if item.deck.endswith(".gds")})
    sources = []
    if ran:
        decks = sorted({item.deck for item in ran})
        folders = sorted({str(item.folder.parent) for item in ran})
        netlists = sorted({str(item.netlist) for item in ran})
        sources.append(f"Each run is {' or '.join(f'`ngspice -b {deck}`' for deck in decks)} in a folder of its own "
                       f"under {', '.join(folders)}, on {', '.join(netlists)}, with one thread a run and two runs at a "
                       f"time.")
    if read:
        folder = os.path.commonpath([str(item.folder) for item in comparisons if item.deck == "report.json"])
        sources.append(f"Figures marked signoff are read from the logs and values.csv of the last `signoff run` "
                       f"under {folder}, whose report.json names the netlist built now.")
    if drawn:
        sources.append(f"Layout areas are the bounding boxes of {', '.join(drawn)}.")
    lines = ["", "## Check against ngspice", "",
             " ".join(sources) + f" A tolerance in % is a share of ngspice's figure. {len(comparisons)} comparisons, "
             f"{len(missed)} {'miss' if len(missed) == 1 else 'misses'}.", "",
             "| what | corner | unit | predicted | simulated | simulated as | difference | within | holds |",
             "|---|---|---|---|---|---|---|---|---|"]
    # seven digits, so that a difference within a few uV of a 1 mV tolerance reads from the table as it was judged
    for item in comparisons:
        lines.append(f"| {item.what} | {item.corner} | {item.unit} | {item.predicted:.7g} | {item.simulated:.7g} | "
                     f"{item.source} | {item.difference} | {item.tolerance} | {'yes' if item.holds else 'no'} |")
    return "\n".join(lines) + "\n"


def describe(comparison):
    return (f"{comparison.what} at {comparison.corner}: predicted {comparison.predicted:.4g} {comparison.unit}, "
            f"simulated {comparison.simulated:.4g} {comparison.unit} ({comparison.source}), {comparison.difference} "
            f"against {comparison.tolerance}")
