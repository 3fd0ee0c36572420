"""analogsizer size --check: the sizer's predictions beside ngspice on xschem's netlist of the same sizes."""

import concurrent.futures
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import yaml

from . import xschem
from .errors import InputError
from .files import read_text
from .ngspice import RunError, figures, run_bench
from .size import Handle, _keys, _line, _mapping, _number as size_number, _scalar, expression

KEYS = ("bench", "cell", "instance", "committed", "replica", "params", "figures", "devices")
FIGURE_KEYS = ("bench", "scale", "unit", "within")
DEVICE_KEYS = ("corners", "quantities", "within")
UNITS = {"id": "A", "gm": "S", "gmb": "S", "gds": "S"}  # the lookups that a PSP operating point gives
PREFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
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


def read_plan(description):
    """The Plan of a description's check section, every fault named by file and line before anything runs."""
    path, node = description.path, description.check
    if node is None:
        raise InputError(path, 1, "there is no check section, so nothing can be compared")
    entry = {key: value for key, _, value in _mapping(path, node, "check")}
    _keys(path, _line(node), "check", entry, KEYS, ("bench", "cell", "instance", "figures"))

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
    committed = _path(path, entry["committed"], "check: committed", "sizes file") if "committed" in entry else None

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

    # figures at every corner
    checks = []
    known = set(description.figures) | {node.name for node in description.nodes}
    for name, line, value in _mapping(path, entry["figures"], "check: figures"):
        if name not in known:
            raise InputError(path, line, f"check: {name} is no node or figure of the description")
        item = {key: found for key, _, found in _mapping(path, value, f"check {name}")}
        _keys(path, line, f"check {name}", item, FIGURE_KEYS, ("bench", "within"))
        unit = str(_scalar(path, item["unit"], f"{name}: unit")) if "unit" in item else ""
        scale = _number(path, item["scale"], f"{name}: scale") if "scale" in item else 1.0
        checks.append(FigureCheck(name, _name(path, item["bench"], f"{name}: bench"), scale, unit,
                                  tolerance(path, item["within"], unit)))
    if not checks:
        raise InputError(path, _line(entry["figures"]), "check: figures names no figure")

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
    return Plan(bench, cell, instance, committed, replica, params, checks, corners, quantities, shared)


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
        # xschem names the instance of sizes entry M1A XM1A, and of its units XM3A1 to XM3A4
        first = "x" + spec.instances[0].lower()
        names = [first] if spec.units == 1 else [f"{first}{unit}" for unit in range(1, spec.units + 1)]
        found[spec.name] = [f"@n.{plan.instance.lower()}.{name}.n{spec.model}" for name in names]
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
    return xschem.sized_netlist([Path("xschem") / f"{plan.cell}.sch"], sizes_path, build, made)


# the runs

def run(block, sizes_path, build=None, jobs=JOBS):
    """[Comparison] of every figure of the check section at every corner, and of every device at the corners of
    its operating points. A failed run, a missing figure or a NaN is a RunError."""
    plan = read_plan(block.description)
    build = Path(build) if build else Path("build") / "size" / "check" / block.description.block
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
    printed = [_printed(device, quantity) for device in sides for quantity in plan.quantities]
    runs = [(bench, build / corner.name, corner, wanted) for corner in block.description.corners]
    runs += [(operating_point, build / f"op_{corner.name}", corner, printed) for corner in plan.corners]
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
        source = "PSP op of " + ", ".join(name.split(".")[2] for name in names)
        for quantity in plan.quantities:
            predicted = np.broadcast_to(block.whole(quantity, Handle(device)), block.shape)
            for corner in plan.corners:
                folder = build / f"op_{corner.name}"
                comparisons.append(_compare(f"{device} {quantity}", corner.name, float(predicted[places[corner.name]]),
                                            results[folder][_printed(device, quantity)], plan.tolerance,
                                            UNITS[quantity], source, operating_point, folder, netlist))
    return comparisons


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
    decks = sorted({item.deck for item in comparisons})
    folders = sorted({str(item.folder.parent) for item in comparisons})
    netlists = sorted({str(item.netlist) for item in comparisons})
    lines = ["", "## Check against ngspice", "",
             f"Each run is {' or '.join(f'`ngspice -b {deck}`' for deck in decks)} in a folder of its own under "
             f"{', '.join(folders)}, on {', '.join(netlists)}, with one thread a run and two runs at a time. A "
             f"tolerance in % is a share of ngspice's figure. {len(comparisons)} comparisons, {len(missed)} "
             f"{'miss' if len(missed) == 1 else 'misses'}.", "",
             "| what | corner | unit | predicted | simulated | simulated as | difference | within | holds |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in comparisons:
        lines.append(f"| {item.what} | {item.corner} | {item.unit} | {item.predicted:.6g} | {item.simulated:.6g} | "
                     f"{item.source} | {item.difference} | {item.tolerance} | {'yes' if item.holds else 'no'} |")
    return "\n".join(lines) + "\n"


def describe(comparison):
    return (f"{comparison.what} at {comparison.corner}: predicted {comparison.predicted:.4g} {comparison.unit}, "
            f"simulated {comparison.simulated:.4g} {comparison.unit} ({comparison.source}), {comparison.difference} "
            f"against {comparison.tolerance}")
