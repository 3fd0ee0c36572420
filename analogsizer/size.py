"""analogsizer size: a block description of design equations, the block's devices sized at tt and 27 C or read
from a sizes file, and the block evaluated at every corner of its limits file from the lookup tables."""

import ast
import dataclasses
import functools
import io
import math
import time
from pathlib import Path

import numpy as np
import yaml

from . import limits, lut, sizes
from .errors import InputError
from .files import commit, compose, replacing

SECTIONS = ("block", "limits", "sizes", "tables", "variables", "devices", "nodes", "figures", "constraints", "check")
TERMINALS = ("vgs", "vds", "vbs")
# threshold mismatch of one device times sqrt(W L), V um: the kit's delvto_mm in sg13g2_moslv_mismatch.lib
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
SIZING = ("typ", 27.0)  # widths are set at this corner and temperature
GRID_UM = sizes.GRID_UM
SETTLE_STEPS = 20  # of the fixed-point loop of widths and nodes
MATH = {"sqrt": np.sqrt, "exp": np.exp, "log": np.log, "log10": np.log10, "abs": np.abs, "hypot": np.hypot,
        "atan": np.arctan, "atan2": np.arctan2, "degrees": np.degrees, "minimum": np.minimum,
        "maximum": np.maximum, "pi": math.pi}


@dataclasses.dataclass
class Expression:
    text: str
    line: int
    names: frozenset  # every name it reads


@dataclasses.dataclass
class Variable:
    name: str
    low: float
    start: float
    high: float
    line: int


@dataclasses.dataclass
class DeviceSpec:
    name: str
    instances: list  # the sizes file's names of the pair, or the device's own
    model: str
    cell: str
    units: int
    l: Expression
    terminals: dict  # vgs, vds, vbs: Expression, pMOS as magnitudes from the source
    line: int
    current: Expression | None = None
    gmid: Expression | None = None
    copy: str | None = None
    width: Expression | None = None  # whole width of one side, all units
    fingers: Expression | None = None  # fixed finger count of one unit
    finger: str | None = None  # the device whose finger width this one shares
    even: bool = False  # an even finger count, as the layout draws pairs


@dataclasses.dataclass
class Node:
    name: str
    zero: Expression
    slope: Expression | None
    between: tuple  # two Expressions
    line: int


@dataclasses.dataclass
class Constraint:
    row: limits.Row
    figure: Expression
    guard: float
    line: int


@dataclasses.dataclass
class Description:
    path: Path
    block: str
    limits: Path
    sizes: Path
    tables: Path
    variables: dict
    devices: dict
    nodes: list
    figures: dict  # name: Expression
    constraints: list
    corners: list  # limits.Corner
    check: object = None  # the yaml node of the check section, which analogsizer.check reads


@dataclasses.dataclass(frozen=True)
class Geometry:
    """One instance of a device: w over all its fingers, and units of it a side."""
    l: float
    w: float
    ng: int
    units: int

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def side(self):
        return self.w * self.units


# reading a description

def _compose(path):
    root = compose(path, "block description")
    if not isinstance(root, yaml.MappingNode):
        raise InputError(path, 1, f"a block description is a mapping of {', '.join(SECTIONS)}")
    return root


def _line(node):
    return node.start_mark.line + 1


def _mapping(path, node, what):
    """[(key, key line, value node)] of a mapping node."""
    if not isinstance(node, yaml.MappingNode):
        raise InputError(path, _line(node), f"{what} must be a mapping")
    found, seen = [], set()
    for key, value in node.value:
        if not isinstance(key, yaml.ScalarNode) or key.value in seen:
            raise InputError(path, _line(key), f"{what}: {key.value!r} is given twice or is not a name")
        seen.add(key.value)
        found.append((key.value, _line(key), value))
    return found


def _scalar(path, node, what):
    if not isinstance(node, yaml.ScalarNode):
        raise InputError(path, _line(node), f"{what} must be a single value")
    return yaml.safe_load(yaml.serialize(node))


def expression(path, node, what):
    """An Expression of a number or a formula, with its syntax checked here."""
    value = _scalar(path, node, what)
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise InputError(path, _line(node), f"{what} must be a number or an expression, not {value!r}")
    text = str(value)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise InputError(path, _line(node), f"{what}: syntax error in {text!r} ({error.msg})") from None
    names = frozenset(item.id for item in ast.walk(tree) if isinstance(item, ast.Name))
    return Expression(text, _line(node), names)


def _number(path, node, what):
    """A finite number. YAML 1.1 reads 1e-6, which has no point, as text, so numeric text is taken too."""
    value = _scalar(path, node, what)
    try:
        number = math.nan if isinstance(value, bool) else float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise InputError(path, _line(node), f"{what} must be a number, not {value!r}")
    return number


def _keys(path, line, what, found, allowed, needed=()):
    unknown = set(found) - set(allowed)
    missing = set(needed) - set(found)
    if unknown or missing:
        words = [f"{kind} {', '.join(sorted(keys))}" for kind, keys in (("unknown", unknown), ("missing", missing))
                 if keys]
        raise InputError(path, line, f"{what}: {'; '.join(words)}; the keys are {', '.join(allowed)}")


def read(path):
    """The Description of a block, every fault named by file and line. Nothing is evaluated yet."""
    path = Path(path)
    root = _compose(path)
    top = {key: (line, node) for key, line, node in _mapping(path, root, "the description")}
    _keys(path, 1, "the description", top, SECTIONS, ("block", "limits", "sizes", "devices", "nodes", "figures",
                                                       "constraints"))

    def text(key):
        line, node = top[key]
        value = _scalar(path, node, key)
        if not isinstance(value, str) or not value:
            raise InputError(path, line, f"{key} must be a name or a path")
        return value

    limits_path = Path(text("limits"))
    line, _ = top["limits"]
    try:
        corners = limits.corners(limits_path)
        rows = {row.name: row for row in limits.rows(limits_path)}
    except InputError as error:
        raise InputError(path, line, f"limits: {error}") from None
    tables = Path(text("tables")) if "tables" in top else Path("build/lut")

    variables = {}
    for name, line, node in _mapping(path, top["variables"][1], "variables") if "variables" in top else []:
        entry = {key: value for key, _, value in _mapping(path, node, f"variable {name}")}
        _keys(path, line, f"variable {name}", entry, ("min", "start", "max"), ("min", "start", "max"))
        low, start, high = (_number(path, entry[key], f"{name}: {key}") for key in ("min", "start", "max"))
        if not low <= start <= high:
            raise InputError(path, line, f"variable {name}: start {start:g} is not within {low:g} to {high:g}")
        variables[name] = Variable(name, low, start, high, line)

    devices = {}
    for name, line, node in _mapping(path, top["devices"][1], "devices"):
        devices[name] = _device(path, name, line, node, devices)

    nodes = []
    for name, line, node in _mapping(path, top["nodes"][1], "nodes"):
        entry = {key: value for key, _, value in _mapping(path, node, f"node {name}")}
        _keys(path, line, f"node {name}", entry, ("zero", "slope", "between"), ("zero", "between"))
        ends = entry["between"]
        if not isinstance(ends, yaml.SequenceNode) or len(ends.value) != 2:
            raise InputError(path, _line(ends), f"node {name}: between must be a list of two ends")
        nodes.append(Node(name, expression(path, entry["zero"], f"node {name}: zero"),
                          expression(path, entry["slope"], f"node {name}: slope") if "slope" in entry else None,
                          tuple(expression(path, end, f"node {name}: between") for end in ends.value), line))

    figures = {}
    for name, line, node in _mapping(path, top["figures"][1], "figures"):
        figures[name] = expression(path, node, f"figure {name}")

    constraints = []
    line, node = top["constraints"]
    if not isinstance(node, yaml.SequenceNode) or not node.value:
        raise InputError(path, line, "constraints must be a list of rows, each with row, figure and guard")
    for item in node.value:
        entry = {key: value for key, _, value in _mapping(path, item, "a constraint")}
        _keys(path, _line(item), "a constraint", entry, ("row", "figure", "guard"), ("row", "figure", "guard"))
        row = _scalar(path, entry["row"], "row")
        if row not in rows:
            raise InputError(path, _line(entry["row"]), f"no row {row!r} in {limits_path}")
        guard = _number(path, entry["guard"], f"row {row}: guard")
        if guard < 0:
            raise InputError(path, _line(entry["guard"]), f"row {row}: a guard keeps the figure away from the "
                                                          f"limit, so it can't be negative")
        constraints.append(Constraint(rows[row], expression(path, entry["figure"], f"row {row}: figure"), guard,
                                      _line(item)))

    names = set(variables) | set(devices) | {node.name for node in nodes} | set(figures)
    taken = names & (set(MATH) | set(LOOKUPS) | {"vdd"})
    if taken or len(names) != len(variables) + len(devices) + len(nodes) + len(figures):
        clash = ", ".join(sorted(taken)) or "a name is used twice"
        raise InputError(path, 1, f"every variable, device, node and figure needs a name of its own, apart from "
                                  f"vdd, the lookups and the math functions ({clash})")
    return Description(path, text("block"), limits_path, Path(text("sizes")), tables, variables, devices, nodes,
                       figures, constraints, corners, top["check"][1] if "check" in top else None)


def _device(path, name, line, node, earlier):
    entry = {key: value for key, _, value in _mapping(path, node, f"device {name}")}
    allowed = ("instances", "model", "cell", "units", "l", "current", "gmid", "copy", "width", "fingers", "finger",
               "even", *TERMINALS)
    _keys(path, line, f"device {name}", entry, allowed, ("model", "cell", *TERMINALS))
    model = _scalar(path, entry["model"], f"{name}: model")
    if model not in lut.DEVICES:
        raise InputError(path, _line(entry["model"]), f"{name}: unknown model {model!r}; the models are "
                                                       f"{', '.join(lut.DEVICES)}")
    instances = [name]
    if "instances" in entry:
        instances = yaml.safe_load(yaml.serialize(entry["instances"]))
        if not isinstance(instances, list) or not instances or not all(isinstance(item, str) for item in instances):
            raise InputError(path, _line(entry["instances"]), f"{name}: instances must list the sizes file's names")
    units = _scalar(path, entry["units"], f"{name}: units") if "units" in entry else 1
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise InputError(path, line, f"{name}: units must be a whole number of at least 1, not {units!r}")
    ways = [key for key in ("current", "copy", "width") if key in entry]
    if len(ways) != 1 or ("current" in entry) != ("gmid" in entry):
        raise InputError(path, line, f"{name}: give either current and gmid, or copy, or width")
    copy = _scalar(path, entry["copy"], f"{name}: copy") if "copy" in entry else None
    finger = _scalar(path, entry["finger"], f"{name}: finger") if "finger" in entry else None
    for other in (copy, finger):
        if other is not None and other not in earlier:
            raise InputError(path, line, f"{name}: {other!r} is not a device described above it")
    if copy is None and "l" not in entry:
        raise InputError(path, line, f"{name}: missing l")
    if "fingers" in entry and finger is not None:
        raise InputError(path, line, f"{name}: give fingers or finger, not both")
    spec = DeviceSpec(
        name, instances, model, _scalar(path, entry["cell"], f"{name}: cell"), units,
        expression(path, entry["l"], f"{name}: l") if "l" in entry else None,
        {key: expression(path, entry[key], f"{name}: {key}") for key in TERMINALS}, line,
        expression(path, entry["current"], f"{name}: current") if "current" in entry else None,
        expression(path, entry["gmid"], f"{name}: gmid") if "gmid" in entry else None, copy,
        expression(path, entry["width"], f"{name}: width") if "width" in entry else None,
        expression(path, entry["fingers"], f"{name}: fingers") if "fingers" in entry else None, finger,
        bool(_scalar(path, entry["even"], f"{name}: even")) if "even" in entry else False)
    return spec


# evaluation

# name in an expression: the lookup's attribute that is scaled to the whole side
WHOLE = {"id": "id", "gm": "gm", "gmb": "gmb", "gds": "gds", "cgg": "cgg",
         "cgd": "cgd_finger", "cdd": "cdd_finger"}  # with single fingers' overlap and junction, an upper bound
LOOKUPS = (*WHOLE, "ft", "vgs", "w", "l", "fingers", "area", "sigma_vt")


class Handle:
    """A device as an expression sees it: the argument of the lookups."""

    def __init__(self, name):
        self.name = name

    def __repr__(self):
        return self.name


class Block:
    """A description at one geometry, evaluated at every corner and temperature of the tables together."""

    def __init__(self, description, tables, geometry):
        self.description, self.tables, self.geometry = description, tables, geometry
        self.path = description.path
        nmos = tables["sg13_lv_nmos"]
        self.shape = nmos.shape
        self.names = {}  # (c, t): corner name of the limits file
        vdd = np.full(self.shape, np.nan)
        for corner in description.corners:
            try:
                place = nmos.corner_index(corner.process, corner.temp)
            except lut.LutError as error:
                raise InputError(description.limits, 0, str(error)) from None
            vdd[place] = corner.vdd
            self.names[place] = corner.name
        self.covered = np.isfinite(vdd)
        self.values = {"vdd": np.where(self.covered, vdd, np.nanmax(vdd))}
        self.values.update({name: variable.start for name, variable in description.variables.items()})
        self.values.update({name: Handle(name) for name in description.devices})
        self.strict = True  # a masked lookup is an error, as in a reported design
        self.cache, self.reasons, self.failure = {}, [], None
        self.lookups, self.evaluations = 0, 0
        self.interpreters, self.depth = [], 0

    def _interpreter(self):
        """An interpreter for each depth of evaluation, because a lookup evaluates the device's terminal voltages
        while the expression that called it is still being evaluated."""
        from asteval import Interpreter

        while len(self.interpreters) <= self.depth:
            symbols = dict(MATH)
            symbols.update({name: functools.partial(self.whole, quantity) for name, quantity in WHOLE.items()})
            symbols.update({name: getattr(self, f"_{name}") for name in LOOKUPS if name not in WHOLE})
            interpreter = Interpreter(symtable=symbols, minimal=True, use_numpy=False, writer=io.StringIO(),
                                      err_writer=io.StringIO())
            interpreter.symtable.pop("print", None)
            self.interpreters.append(interpreter)
        return self.interpreters[self.depth]

    # the expressions

    def corner(self, where):
        return self.names.get(tuple(int(index) for index in where[-2:]), "a corner off the limits file")

    def place(self, bad):
        """Where a fault over the corners lies: 'at every corner', or at the first corner that has it."""
        bad = np.broadcast_to(bad, np.broadcast_shapes(np.shape(bad), self.shape)) & self.covered
        if bad.reshape(-1, *self.shape).any(axis=0)[self.covered].all():
            return "at every corner"
        return f"at {self.corner(tuple(np.argwhere(bad)[0]))}"

    def evaluate(self, expression, what, finite=True):
        """The value of an expression over the corners, or an InputError that names the file and line (and the
        corner where one corner fails)."""
        interpreter = self._interpreter()
        interpreter.symtable.update(self.values)
        interpreter.error = []
        if self.depth == 0:
            self.failure = None
        self.depth += 1
        try:
            with np.errstate(all="ignore"):
                value = interpreter.eval(expression.text, show_errors=False, raise_errors=False)
        finally:
            self.depth -= 1
        if self.failure:
            failure = self.failure
            if self.depth == 0:
                self.failure = None
                if getattr(failure, "lookup", False):
                    failure = InputError(self.path, expression.line, f"{what}: {failure.message}")
            raise failure
        if interpreter.error:
            kind, message = interpreter.error[0].get_error()
            detail = message.strip().splitlines()[-1]
            self._raise(InputError(self.path, expression.line, f"{what}: {detail}"))
        if isinstance(value, Handle) or value is None:
            self._raise(InputError(self.path, expression.line, f"{what}: {expression.text!r} is not a number"))
        try:
            value = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            self._raise(InputError(self.path, expression.line, f"{what}: {expression.text!r} is not a number"))
        if finite:
            spread = np.broadcast_to(value, value.shape if value.ndim >= 2 else self.shape)
            bad = ~np.isfinite(spread) & np.broadcast_to(self.covered, spread.shape)
            if bad.any():
                where = tuple(np.argwhere(bad)[0])
                kind = "a division by zero" if np.isinf(spread[where]) else "not a number"
                self._raise(InputError(self.path, expression.line, f"{what}: {expression.text!r} gives {kind} "
                                                                   f"{self.place(bad)}"))
        return value

    def _raise(self, error):
        """Raise error, and keep it for the expression that called the lookup when this one was nested."""
        if self.depth > 0:
            self.failure = error
        raise error

    def set(self, name, value):
        self.values[name] = value
        self.cache.clear()

    # the lookups, each of the whole device at its own terminal voltages

    def _spec(self, device):
        if not isinstance(device, Handle):
            raise TypeError(f"{device!r} is not a device")
        return self.description.devices[device.name]

    def found(self, device, overrides):
        spec = self._spec(device)
        geometry = self.geometry[spec.name]
        key = (spec.name, tuple(sorted((name, np.asarray(value, dtype=float).tobytes())
                                       for name, value in overrides.items())))
        if key in self.cache:
            return self.cache[key]
        unknown = set(overrides) - set(TERMINALS)
        if unknown:
            raise TypeError(f"a lookup takes vgs, vds and vbs by keyword, not {', '.join(sorted(unknown))}")
        bias = []
        for name in TERMINALS:
            if name in overrides:
                value = np.asarray(overrides[name], dtype=float)
            else:
                value = self.evaluate(spec.terminals[name], f"{spec.name}: {name}", finite=False)
            bias.append(np.broadcast_to(value, np.broadcast_shapes(value.shape, self.shape)))
        table = self.tables[spec.model]
        self.lookups += 1
        result = table.lookup(geometry.l, geometry.finger, *bias, per_corner=True)
        inside = result.inside | ~self.covered
        if self.strict and not inside.all():
            error = InputError(self.path, spec.line, f"{result.error(name=spec.name)}, {self.place(~inside)}")
            error.lookup = True
            self._raise(error)
        self.reasons.append(np.where(self.covered, result.reason, lut.INSIDE))
        self.cache[key] = result
        return result

    def whole(self, quantity, device, **overrides):
        """A quantity of the lookup times the width of one side: A, S or F of the whole side."""
        return getattr(self.found(device, overrides), quantity) * self.geometry[self._spec(device).name].side

    def _ft(self, device, **overrides):
        return self.found(device, overrides).ft

    def _vgs(self, device, current, **overrides):
        """The VGS at which the device carries current, at its own VDS and VBS."""
        spec = self._spec(device)
        geometry = self.geometry[spec.name]
        bias = {name: overrides.get(name) for name in ("vds", "vbs")}
        for name, value in bias.items():
            if value is None:
                bias[name] = self.evaluate(spec.terminals[name], f"{spec.name}: {name}", finite=False)
        self.lookups += 1
        density = np.asarray(current, dtype=float) / geometry.side
        found = self.tables[spec.model].vgs_at("id_w", np.broadcast_to(density, self.shape), geometry.l,
                                               geometry.finger, np.broadcast_to(bias["vds"], self.shape),
                                               np.broadcast_to(bias["vbs"], self.shape), per_corner=True)
        inside = found.inside | ~self.covered
        if self.strict and not inside.all():
            where = tuple(np.argwhere(~inside)[0])
            reason = lut.REASONS.get(int(found.reason[where]), "masked")
            wanted = float(np.broadcast_to(current, self.shape)[where])
            error = InputError(self.path, spec.line, f"{spec.name}: no VGS carries {wanted:g} A ({reason}), "
                                                     f"{self.place(~inside)}")
            error.lookup = True
            self._raise(error)
        self.reasons.append(np.where(self.covered, found.reason, lut.INSIDE))
        return found.vgs

    def _w(self, device):
        return self.geometry[self._spec(device).name].w

    def _l(self, device):
        return self.geometry[self._spec(device).name].l

    def _fingers(self, device):
        return self.geometry[self._spec(device).name].ng

    def _area(self, device):
        """um2, the gate area of one side"""
        geometry = self.geometry[self._spec(device).name]
        return geometry.side * geometry.l

    def _sigma_vt(self, device):
        """V, the threshold sigma of one side from the kit's Pelgrom coefficient"""
        spec = self._spec(device)
        geometry = self.geometry[spec.name]
        return AVT[spec.model] / math.sqrt(geometry.side * geometry.l)

    # nodes, figures and constraints

    def bracket(self, node):
        return tuple(np.broadcast_to(self.evaluate(end, f"node {node.name}: between"), self.shape)
                     for end in node.between)

    def start_nodes(self):
        """Every node at the middle of its bracket, in order; {node: (low, high)}."""
        brackets = {}
        for node in self.description.nodes:
            low, high = brackets[node.name] = self.bracket(node)
            self.set(node.name, (low + high) / 2)
        return brackets

    def solve(self, node):
        """Each node's voltage at every corner; a corner without a zero in its bracket, or off the table, is an
        error that names the node and the corner."""
        low, high = self.bracket(node)
        strict, self.strict = self.strict, False

        def function(x):
            self.set(node.name, x)
            self.reasons = []
            residual = self.evaluate(node.zero, f"node {node.name}: zero", finite=False)
            slope = (self.evaluate(node.slope, f"node {node.name}: slope", finite=False) if node.slope
                     else None)
            reason = lut.first_reason(*self.reasons) if self.reasons else np.zeros(self.shape, dtype=np.int8)
            return residual, slope, reason

        try:
            solution = lut.solve(function, low, high)
        finally:
            self.strict = strict
        failed = (solution.reason != lut.INSIDE) & self.covered
        if failed.any():
            where = tuple(np.argwhere(failed)[0])
            code = int(solution.reason[where])
            reason = "no zero" if code == lut.NO_ZERO else lut.REASONS.get(code, "masked")
            raise InputError(self.path, node.line, f"node {node.name}: {reason} in its bracket "
                                                   f"{float(low[where]):g} to {float(high[where]):g} V "
                                                   f"{self.place(failed)}")
        self.set(node.name, np.where(self.covered, solution.x, np.nanmean(solution.x)))
        self.evaluations += solution.evaluations
        return solution

    def run(self):
        """Every node and figure at every corner, in the description's order."""
        started = time.perf_counter()
        for node in self.description.nodes:
            self.solve(node)
        for name, figure in self.description.figures.items():
            self.set(name, self.evaluate(figure, f"figure {name}"))
        self.seconds = time.perf_counter() - started
        return self

    def at(self, name):
        """{corner name: value} of a node or figure, in the limits file's order."""
        value = np.broadcast_to(np.asarray(self.values[name], dtype=float), self.shape)
        return {corner: float(value[place]) for place, corner in self.names.items()}

    def constraints(self):
        """[(Constraint, corner, worst value, margin)] with the margin past limit plus guard."""
        found = []
        for constraint in self.description.constraints:
            values = self.evaluate(constraint.figure, f"row {constraint.row.name}")
            per_corner = {corner: float(np.broadcast_to(values, self.shape)[place])
                          for place, corner in self.names.items()}
            found.append((constraint, *worst(constraint, per_corner)))
        return found


def worst(constraint, values):
    """(corner, value, margin) of the worst corner: the least value for a row with a least limit, the greatest
    for one with a greatest limit. The margin is how far the value lies inside the limit with its guard, negative
    where the constraint does not hold."""
    row = constraint.row
    if not values:
        raise ValueError(f"row {row.name}: no corner to judge")
    if row.low is not None:
        corner = min(values, key=values.get)
        margin = values[corner] - (row.low + constraint.guard)
    else:
        corner = max(values, key=values.get)
        margin = (row.high - constraint.guard) - values[corner]
    if row.low is not None and row.high is not None:
        top = max(values, key=values.get)
        upper = (row.high - constraint.guard) - values[top]
        if upper < margin:
            corner, margin = top, upper
    return corner, values[corner], margin


# the geometry

def _grid(value):
    return round(value / GRID_UM) * GRID_UM


def fingers_of(path, spec, width, block, geometry):
    """(w, ng) of one instance of total width `width`: a fixed count, the finger width of another device, or the
    fewest fingers of at most 5 um, even where the layout needs it."""
    if spec.fingers is not None:
        count = int(round(float(np.asarray(block.evaluate(spec.fingers, f"{spec.name}: fingers")).flat[0])))
    elif spec.finger is not None:
        count = max(1, round(width / geometry[spec.finger].finger))
    else:
        count = max(1, math.ceil(width / sizes.MAX_FINGER_UM - 1e-9))
    if count < 1:
        raise InputError(path, spec.line, f"{spec.name}: {count} fingers; a device needs at least one")
    if spec.even and count % 2:
        count += 1
    while _grid(width / count) > sizes.MAX_FINGER_UM + 1e-9:
        count += 2 if spec.even else 1
    finger = _grid(width / count)
    if finger < sizes.MIN_W_UM - 1e-9:
        raise InputError(path, spec.line, f"{spec.name}: {count} fingers of {width / count:.3g} um are under the "
                                          f"kit's {sizes.MIN_W_UM:g} um finger")
    if spec.finger is not None:
        other = geometry[spec.finger].finger
        if abs(finger / other - 1) > 0.10 + 1e-9:
            raise InputError(path, spec.line, f"{spec.name}: fingers of {finger:g} um are more than 10 % from "
                                              f"{spec.finger}'s {other:g} um")
    return round(count * finger, 6), count


def sized(description, tables):
    """The geometry from the description's start values: at tt and 27 C each device's width from its current and
    gm/ID, and the finger count with it, in a fixed-point loop with the nodes."""
    path = description.path
    c, t = tables["sg13_lv_nmos"].corner_index("tt", SIZING[1])
    geometry = {}
    block = Block(description, tables, geometry)
    block.start_nodes()
    for step in range(SETTLE_STEPS):
        previous = dict(geometry)
        for spec in description.devices.values():
            if spec.copy is not None:
                other = geometry[spec.copy]
                geometry[spec.name] = Geometry(other.l, other.w, other.ng, spec.units)
                continue
            length = float(np.asarray(block.evaluate(spec.l, f"{spec.name}: l")).flat[0])
            if spec.width is not None:
                width = float(np.broadcast_to(block.evaluate(spec.width, f"{spec.name}: width"), block.shape)[c, t])
            else:
                width = _from_current(path, spec, block, tables, geometry, length, (c, t))
            w, ng = fingers_of(path, spec, width / spec.units, block, geometry)
            geometry[spec.name] = Geometry(round(length, 6), w, ng, spec.units)
        block.cache.clear()
        for node in description.nodes:
            block.solve(node)
        if geometry == previous:
            return geometry, step + 1
    raise InputError(path, 1, f"the widths did not settle in {SETTLE_STEPS} steps of the fixed-point loop")


def _from_current(path, spec, block, tables, geometry, length, place):
    """Whole width of one side that carries the device's current at its gm/ID at tt and 27 C."""
    current = float(np.broadcast_to(block.evaluate(spec.current, f"{spec.name}: current"), block.shape)[place])
    gmid = float(np.broadcast_to(block.evaluate(spec.gmid, f"{spec.name}: gmid"), block.shape)[place])
    bias = {name: float(np.broadcast_to(block.evaluate(spec.terminals[name], f"{spec.name}: {name}"),
                                        block.shape)[place]) for name in ("vds", "vbs")}
    previous = geometry.get(spec.name)
    finger = previous.finger if previous else min(sizes.MAX_FINGER_UM, 1.0)
    table = tables[spec.model]
    inverse = table.vgs_at("gm_id", gmid, length, finger, bias["vds"], bias["vbs"])
    vgs = float(inverse.vgs[place])
    if not inverse.inside[place]:
        raise InputError(path, spec.line, f"{spec.name}: no VGS gives gm/ID = {gmid:g} /V at L = {length:g} um, "
                                          f"VDS = {bias['vds']:g} V and VBS = {bias['vbs']:g} V at "
                                          f"{block.corner(place)}")
    found = table.lookup(length, finger, vgs, bias["vds"], bias["vbs"])
    if not found.inside[place]:
        raise InputError(path, spec.line, str(found.error(name=spec.name)))
    return current / float(found.id[place])


def drawn(description, path, tables):
    """The geometry of every described device as a sizes file draws it; each instance of a pair must match, and
    its length and finger width must lie on the table."""
    found = sizes.read(path)
    geometry = {}
    for spec in description.devices.values():
        first = None
        for name in spec.instances:
            device = found.get(name)
            if device is None:
                raise InputError(path, sizes.devices_line(path),
                                 f"{name} of {description.path}'s {spec.name} is missing")
            if device.model != spec.model:
                raise InputError(path, device.line, f"{name}: model {device.model}, the description has {spec.model}")
            if first and (device.w, device.l, device.ng, device.units) != (first.w, first.l, first.ng, first.units):
                raise InputError(path, device.line, f"{name} differs from {first.name}; a pair is drawn alike")
            first = first or device
        geometry[spec.name] = Geometry(first.l, first.w, first.ng, first.units)
        axes = tables[spec.model].axes
        for axis, value in (("l", first.l), ("w", geometry[spec.name].finger)):
            if not axes[axis][0] - lut.SNAP <= value <= axes[axis][-1] + lut.SNAP:
                what = "l" if axis == "l" else "a finger of"
                raise InputError(path, first.line, f"{first.name}: {what} = {value:g} um is outside the table's "
                                                   f"{axes[axis][0]:g} to {axes[axis][-1]:g} um")
    return geometry


def check_brackets(description, tables, geometry):
    """Each node's bracket, at both ends, keeps the terminal voltages that it sets inside the table's axes."""
    block = Block(description, tables, geometry)
    brackets = block.start_nodes()
    for node in description.nodes:
        low, high = brackets[node.name]
        for end in (low, high):
            block.set(node.name, end)
            for spec in description.devices.values():
                axes = tables[spec.model].axes
                for terminal in TERMINALS:
                    if node.name not in spec.terminals[terminal].names:
                        continue
                    value = np.broadcast_to(block.evaluate(spec.terminals[terminal], f"{spec.name}: {terminal}"),
                                            block.shape)
                    axis = axes[terminal]
                    off = ((value < axis[0] - lut.SNAP) | (value > axis[-1] + lut.SNAP)) & block.covered
                    if off.any():
                        where = tuple(np.argwhere(off)[0])
                        raise InputError(description.path, node.line,
                                         f"node {node.name}: at {float(end[where]):g} V its bracket puts {terminal} "
                                         f"of {spec.name} at {float(value[where]):g} V, outside the table's "
                                         f"{axis[0]:g} to {axis[-1]:g} V ({block.corner(where)})")
        block.set(node.name, (low + high) / 2)


# the report and the sizes file

def _format(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def report(block, command, seconds, mode):
    description = block.description
    c, t = block.tables["sg13_lv_nmos"].corner_index("tt", SIZING[1])
    lines = [f"# {description.block}: analogsizer size", "",
             f"Command `{command}`, {commit()}, {mode}. Tables: {description.tables}. Evaluated at the "
             f"{len(block.names)} corners of {description.limits} in {seconds:.2f} s with {block.lookups} lookup "
             f"calls.", "", "## Devices at tt and 27 C", "",
             "| device | instances | model | W (um) | L (um) | fingers | finger W (um) | units | ID (uA) | "
             "gm/ID (1/V) | gm (uS) | gmb (uS) | gds (nS) | fT (MHz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for spec in description.devices.values():
        geometry = block.geometry[spec.name]
        handle = Handle(spec.name)
        current, gm, gmb, gds = (float(block.whole(quantity, handle)[c, t]) for quantity in ("id", "gm", "gmb", "gds"))
        lines.append(f"| {spec.name} | {', '.join(spec.instances)} | {spec.model} | {geometry.w:g} | {geometry.l:g} | "
                     f"{geometry.ng} | {geometry.finger:.3g} | {geometry.units} | {current * 1e6:.4g} | "
                     f"{gm / current:.3g} | {gm * 1e6:.4g} | {gmb * 1e6:.4g} | {gds * 1e9:.4g} | "
                     f"{float(block._ft(handle)[c, t]) / 1e6:.4g} |")
    lines += ["", "## Constraints", "",
              "| row | figure | worst | corner | limit | guard | margin | holds |", "|---|---|---|---|---|---|---|---|"]
    for constraint, corner, value, margin in block.constraints():
        row = constraint.row
        limit = f"min {row.low:g}" if row.low is not None else f"max {row.high:g}"
        lines.append(f"| {row.name} | `{constraint.figure.text}` | {value:.4g} | {corner} | {limit} {row.unit} | "
                     f"{constraint.guard:g} | {margin:.4g} | {'yes' if margin >= 0 else 'no'} |")
    names = [node.name for node in description.nodes] + list(description.figures)
    table = {name: block.at(name) for name in names}
    lines += ["", "## Nodes and figures at each corner", "", "| corner | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for corner in (corner.name for corner in description.corners):
        lines.append(f"| {corner} | " + " | ".join(_format(table[name][corner]) for name in names) + " |")
    return "\n".join(lines) + "\n"


def sizes_text(description, geometry, command):
    lines = [f"# Written by analogsizer size from {description.path}: `{command}`, {commit()}.",
             f"block: {description.block}", "devices:"]
    for spec in description.devices.values():
        shape = geometry[spec.name]
        units = f", units: {shape.units}" if shape.units != 1 else ""
        for name in spec.instances:
            lines.append(f"  {name}: {{model: {spec.model}, w: {shape.w:g}, l: {shape.l:g}, ng: {shape.ng}{units}, "
                         f"cell: {spec.cell}}}")
    return "\n".join(lines) + "\n"


def open_tables(description):
    tables = {}
    for model in lut.DEVICES:
        try:
            tables[model] = lut.Table(description.tables / f"{model}.nc")
        except lut.LutError as error:
            raise InputError(description.path, 0, f"tables: {error}") from None
    return tables


def main(path, evaluate=None, check=False, command="", tables=None):
    """Size or evaluate a block, and write its report (and its sizes file when sized). Returns the Block."""
    started = time.perf_counter()
    description = read(path)
    tables = tables or open_tables(description)
    check_brackets(description, tables, {})
    if evaluate:
        geometry, mode = drawn(description, evaluate, tables), f"geometry of {evaluate}"
    else:
        geometry, steps = sized(description, tables)
        mode = f"geometry sized from the start values in {steps} steps"
    block = Block(description, tables, geometry).run()
    text = report(block, command, time.perf_counter() - started, mode)
    block.comparisons = []
    if check:
        from . import check as checking

        checked = Path(evaluate) if evaluate else Path("build") / "size" / "check" / f"{description.block}.sizes.yaml"
        if not evaluate:
            checked.parent.mkdir(parents=True, exist_ok=True)
            checked.write_text(sizes_text(description, geometry, command))
        block.comparisons = checking.run(block, checked)
        text += checking.markdown(block.comparisons)
    out = Path("build") / "size" / f"{description.block}.md"
    if not evaluate:
        with replacing(description.sizes) as temporary:
            temporary.write_text(sizes_text(description, geometry, command))
    with replacing(out) as temporary:
        temporary.write_text(text)
    block.report_path = out
    block.seconds = time.perf_counter() - started
    return block
