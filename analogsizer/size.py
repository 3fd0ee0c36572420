"""analogsizer size: a block description of design equations, the block's devices sized at tt and 27 C or read
from a sizes file, and the block evaluated at every corner of its limits file from the lookup tables."""

import ast
import dataclasses
import functools
import io
import math
import re
import time
from pathlib import Path

import numpy as np
import yaml

from . import limits, lut, sizes
from .errors import InputError
from .files import commit, compose, replacing

SECTIONS = ("block", "limits", "configuration", "sizes", "tables", "variables", "devices", "nodes", "transfers",
            "figures", "constraints", "check")
TERMINALS = ("vgs", "vds", "vbs")
# threshold mismatch of one device times sqrt(W L), V um: the kit's delvto_mm in sg13g2_moslv_mismatch.lib
AVT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
SIZING = ("typ", 27.0)  # widths are set at this corner and temperature
GRID_UM = sizes.GRID_UM
SETTLE_STEPS = 20  # of the fixed-point loop of widths and nodes
MATH = {"sqrt": np.sqrt, "exp": np.exp, "log": np.log, "log10": np.log10, "abs": np.abs, "hypot": np.hypot,
        "atan": np.arctan, "atan2": np.arctan2, "degrees": np.degrees, "minimum": np.minimum,
        "maximum": np.maximum, "where": np.where, "pi": math.pi}
# cap_cmim in the kit's capacitors_mod.lib: F per m2 at cap_typ, F per m of edge, and its temperature terms
MIM_AREA, MIM_EDGE, MIM_TC1, MIM_TC2 = 1.5e-3, 40e-12, 3.6e-6, 2e-9
MIM_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}  # cap_carea of cornerCAP.lib
# transfer functions are evaluated from 0.1 Hz to 1 GHz, 40 points a decade, as the loop benches sweep
FREQUENCIES = np.logspace(-1, 9, 401)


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
    capacitance: Expression | None = None  # F, of a capacitor at cap_typ
    current: Expression | None = None
    gmid: Expression | None = None
    copy: str | None = None
    width: Expression | None = None  # whole width of one side, all units
    fingers: Expression | None = None  # fixed finger count of one unit
    finger: str | None = None  # the device whose finger width this one shares
    even: bool = False  # an even finger count, as the layout draws pairs

    @property
    def capacitor(self):
        return self.model in sizes.CAPACITORS


@dataclasses.dataclass
class Node:
    name: str
    zero: Expression
    slope: Expression | None
    between: tuple  # two Expressions
    line: int


@dataclasses.dataclass
class Group:
    """Coupled nodes solved together: one residual each, zero at the operating point."""
    name: str
    unknowns: list  # node names
    zeros: list  # Expressions
    between: dict  # node name: two Expressions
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
    transfers: dict = dataclasses.field(default_factory=dict)  # name: Expression of s

    def node_names(self):
        return node_names(self.nodes)


def node_names(nodes):
    """Every node's name, a group's in the order of its unknowns."""
    return [name for node in nodes for name in (node.unknowns if isinstance(node, Group) else [node.name])]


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
    if "configuration" in top:
        line, _ = top["configuration"]
        try:
            rows.update({row.name: row for row in limits.rows(Path(text("configuration")))})
        except InputError as error:
            raise InputError(path, line, f"configuration: {error}") from None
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
        if "unknowns" in entry:
            nodes.append(_group(path, name, line, entry))
            continue
        _keys(path, line, f"node {name}", entry, ("zero", "slope", "between"), ("zero", "between"))
        nodes.append(Node(name, expression(path, entry["zero"], f"node {name}: zero"),
                          expression(path, entry["slope"], f"node {name}: slope") if "slope" in entry else None,
                          _ends(path, entry["between"], f"node {name}"), line))

    transfers = {}
    for name, line, node in _mapping(path, top["transfers"][1], "transfers") if "transfers" in top else []:
        transfers[name] = expression(path, node, f"transfer {name}")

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

    listed = [*variables, *devices, *node_names(nodes), *transfers, *figures]
    names = set(listed)
    taken = names & (set(MATH) | set(LOOKUPS) | {"vdd", "s"})
    if taken or len(names) != len(listed):
        clash = ", ".join(sorted(taken)) or "a name is used twice"
        raise InputError(path, 1, f"every variable, device, node, transfer and figure needs a name of its own, "
                                  f"apart from vdd, s, the lookups and the math functions ({clash})")
    return Description(path, text("block"), limits_path, Path(text("sizes")), tables, variables, devices, nodes,
                       figures, constraints, corners, top["check"][1] if "check" in top else None, transfers)


def _ends(path, node, what):
    if not isinstance(node, yaml.SequenceNode) or len(node.value) != 2:
        raise InputError(path, _line(node), f"{what}: between must be a list of two ends")
    return tuple(expression(path, end, f"{what}: between") for end in node.value)


def _group(path, name, line, entry):
    """Coupled nodes: unknowns maps each node to its bracket, and zeros lists one residual a node."""
    _keys(path, line, f"node group {name}", entry, ("unknowns", "zeros"), ("unknowns", "zeros"))
    between = {}
    for unknown, _, ends in _mapping(path, entry["unknowns"], f"node group {name}: unknowns"):
        between[unknown] = _ends(path, ends, f"node {unknown}")
    zeros = entry["zeros"]
    if not isinstance(zeros, yaml.SequenceNode) or len(zeros.value) != len(between) or not between:
        raise InputError(path, line, f"node group {name}: zeros must list one residual for each of its "
                                     f"{len(between)} unknowns")
    return Group(name, list(between), [expression(path, zero, f"node group {name}: zero") for zero in zeros.value],
                 between, line)


def _device(path, name, line, node, earlier):
    entry = {key: value for key, _, value in _mapping(path, node, f"device {name}")}
    model = _scalar(path, entry["model"], f"{name}: model") if "model" in entry else None
    instances = [name]
    if "instances" in entry:
        instances = yaml.safe_load(yaml.serialize(entry["instances"]))
        if not isinstance(instances, list) or not instances or not all(isinstance(item, str) for item in instances):
            raise InputError(path, _line(entry["instances"]), f"{name}: instances must list the sizes file's names")
    if model in sizes.CAPACITORS:
        _keys(path, line, f"capacitor {name}", entry, ("instances", "model", "cell", "capacitance"),
              ("model", "cell", "capacitance"))
        return DeviceSpec(name, instances, model, _scalar(path, entry["cell"], f"{name}: cell"), 1, None, {}, line,
                          expression(path, entry["capacitance"], f"{name}: capacitance"))
    allowed = ("instances", "model", "cell", "units", "l", "current", "gmid", "copy", "width", "fingers", "finger",
               "even", *TERMINALS)
    _keys(path, line, f"device {name}", entry, allowed, ("model", "cell", *TERMINALS))
    if model not in lut.DEVICES:
        raise InputError(path, _line(entry["model"]), f"{name}: unknown model {model!r}; the models are "
                                                       f"{', '.join((*lut.DEVICES, *sizes.CAPACITORS))}")
    units = _scalar(path, entry["units"], f"{name}: units") if "units" in entry else 1
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise InputError(path, line, f"{name}: units must be a whole number of at least 1, not {units!r}")
    ways = [key for key in ("current", "copy", "width") if key in entry]
    if len(ways) != 1 or ("gmid" in entry and "current" not in entry):
        raise InputError(path, line, f"{name}: give either current (with gmid, or at its own vgs), or copy, or width")
    copy = _scalar(path, entry["copy"], f"{name}: copy") if "copy" in entry else None
    finger = _scalar(path, entry["finger"], f"{name}: finger") if "finger" in entry else None
    for other in (copy, finger):
        if other is not None and (other not in earlier or earlier[other].capacitor):
            raise InputError(path, line, f"{name}: {other!r} is not a transistor described above it")
    if copy is None and "l" not in entry:
        raise InputError(path, line, f"{name}: missing l")
    if "fingers" in entry and finger is not None:
        raise InputError(path, line, f"{name}: give fingers or finger, not both")
    spec = DeviceSpec(
        name, instances, model, _scalar(path, entry["cell"], f"{name}: cell"), units,
        expression(path, entry["l"], f"{name}: l") if "l" in entry else None,
        {key: expression(path, entry[key], f"{name}: {key}") for key in TERMINALS}, line, None,
        expression(path, entry["current"], f"{name}: current") if "current" in entry else None,
        expression(path, entry["gmid"], f"{name}: gmid") if "gmid" in entry else None, copy,
        expression(path, entry["width"], f"{name}: width") if "width" in entry else None,
        expression(path, entry["fingers"], f"{name}: fingers") if "fingers" in entry else None, finger,
        bool(_scalar(path, entry["even"], f"{name}: even")) if "even" in entry else False)
    return spec


# evaluation

# name in an expression: the lookup's attribute that is scaled to the whole side
WHOLE = {"id": "id", "gm": "gm", "gmb": "gmb", "gds": "gds", "cgg": "cgg", "gjs": "gjs",
         "cgd": "cgd_finger", "cdd": "cdd_finger"}  # with single fingers' overlap and junction, an upper bound
LOOKUPS = (*WHOLE, "ft", "vgs", "w", "l", "fingers", "units", "area", "sigma_vt", "cap", "unity", "margin", "dc",
           "cell_w", "cell_h", "well_cap")


class Handle:
    """A device as an expression sees it: the argument of the lookups."""

    def __init__(self, name):
        self.name = name

    def __repr__(self):
        return self.name


class Transfer(Handle):
    """A transfer function of s, the argument of unity() and margin()."""


class Block:
    """A description at one geometry, evaluated at every corner and temperature of the tables together."""

    def __init__(self, description, tables, geometry):
        self.description, self.tables, self.geometry = description, tables, geometry
        self.path = description.path
        nmos = tables["sg13_lv_nmos"]
        self.shape = nmos.shape
        self.names = {}  # (c, t): corner name of the limits file
        vdd = np.full(self.shape, np.nan)
        self.temps, self.mim = np.full(self.shape, 27.0), np.ones(self.shape)
        for corner in description.corners:
            try:
                place = nmos.corner_index(corner.process, corner.temp)
            except lut.LutError as error:
                raise InputError(description.limits, 0, str(error)) from None
            vdd[place] = corner.vdd
            self.temps[place], self.mim[place] = corner.temp, MIM_CORNER[corner.cap]
            self.names[place] = corner.name
        self.covered = np.isfinite(vdd)
        self.values = {"vdd": np.where(self.covered, vdd, np.nanmax(vdd))}
        self.values.update({name: variable.start for name, variable in description.variables.items()})
        self.values.update({name: Handle(name) for name in description.devices})
        self.values.update({name: Transfer(name) for name in description.transfers})
        self.strict = True  # a masked lookup is an error, as in a reported design
        # names that a lookup's bias depends on: setting one of them voids the cached lookups
        self.inputs = frozenset(name for spec in description.devices.values() for expression in spec.terminals.values()
                                for name in expression.names)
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
        if self.covered.sum() > 1 and bad.reshape(-1, *self.shape).any(axis=0)[self.covered].all():
            return "at every corner"
        return f"at {self.corner(tuple(np.argwhere(bad)[0]))}"

    def evaluate(self, expression, what, finite=True, kind=float):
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
            if kind is float and np.iscomplexobj(value):
                raise TypeError
            value = np.asarray(value, dtype=kind)
        except (TypeError, ValueError):
            self._raise(InputError(self.path, expression.line, f"{what}: {expression.text!r} is not a number"))
        if finite:
            spread = np.broadcast_to(value, np.broadcast_shapes(value.shape, self.shape))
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
        if name in self.inputs:
            self.cache.clear()

    # the lookups, each of the whole device at its own terminal voltages

    def _spec(self, device, capacitor=False):
        if not isinstance(device, Handle) or isinstance(device, Transfer):
            raise TypeError(f"{device!r} is not a device")
        spec = self.description.devices[device.name]
        if spec.capacitor != capacitor:
            raise TypeError(f"{device!r} is {'not ' if capacitor else ''}a capacitor")
        return spec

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
        return self._any(device).w

    def _l(self, device):
        return self._any(device).l

    def _fingers(self, device):
        return self.geometry[self._spec(device).name].ng

    def _units(self, device):
        return self.geometry[self._spec(device).name].units

    def _any(self, device):
        """The geometry of a transistor or a capacitor"""
        if type(device) is not Handle:
            raise TypeError(f"{device!r} is not a device")
        return self.geometry[device.name]

    def _area(self, device):
        """um2, the gate area of one side, or a capacitor's top plate"""
        geometry = self._any(device)
        return geometry.side * geometry.l

    def _cell(self, device, well, fingers=None):
        """(width, height) in um of one unit's cell as analogsizer.layout's mos draws it, with a dummy at each end;
        fingers draws part of the unit"""
        from .layout.mos import WELLS, footprint

        spec = self._spec(device)
        if well not in WELLS[spec.model]:
            raise TypeError(f"{well!r} is no well of {spec.model}; the wells are {', '.join(WELLS[spec.model])}")
        geometry = self.geometry[spec.name]
        count = geometry.ng if fingers is None else int(round(float(fingers)))
        try:
            return footprint(spec.model, round(geometry.finger * count, 6), geometry.l, count, 1, well)
        except InputError as error:
            raise TypeError(f"{spec.name} can't be drawn: {error.message}") from None

    def _cell_w(self, device, well, fingers=None):
        """um, the drawn width of one unit's cell along its row of fingers"""
        return self._cell(device, well, fingers)[0]

    def _cell_h(self, device, well):
        """um, the drawn height of one unit's cell across its fingers"""
        return self._cell(device, well)[1]

    def _well_cap(self, device, fingers=None):
        """F, the p-well to NBL junction of one isolated cell at zero bias"""
        from .layout.tech import isolbox_ff

        width, height = self._cell(device, "isolated", fingers)
        return isolbox_ff(width * 1e3, height * 1e3) * 1e-15

    def _cap(self, device):
        """F of one capacitor at each corner: the kit's area and edge terms, its corner and its temperature"""
        geometry = self.geometry[self._spec(device, capacitor=True).name]
        w, l = geometry.w * 1e-6, geometry.l * 1e-6
        rise = self.temps - 27.0
        return (MIM_AREA * self.mim * w * l + MIM_EDGE * 2 * (w + l)) * (1 + MIM_TC1 * rise + MIM_TC2 * rise ** 2) \
            * geometry.units

    # transfer functions

    def response(self, transfer):
        """(frequencies, transfer values) over FREQUENCIES and the corners."""
        if not isinstance(transfer, Transfer):
            raise TypeError(f"{transfer!r} is not a transfer function")
        names = list(self.description.transfers)
        earlier = names[:names.index(transfer.name) + 1]
        self.values["s"] = 2j * math.pi * FREQUENCIES.reshape(-1, 1, 1)
        try:
            for name in earlier:
                value = self.evaluate(self.description.transfers[name], f"transfer {name}", kind=complex)
                self.values[name] = value
        finally:
            del self.values["s"]
            self.values.update({name: Transfer(name) for name in earlier})
        return FREQUENCIES, np.broadcast_to(value, (FREQUENCIES.size, *self.shape))

    def _crossing(self, transfer):
        """Hz and radians where |T| first falls through 1, interpolated in log f and log |T|."""
        frequencies, value = self.response(transfer)
        magnitude = np.abs(value)
        phase = np.unwrap(np.angle(value), axis=0)
        falls = (magnitude[:-1] >= 1) & (magnitude[1:] < 1)
        found = falls.any(axis=0)
        bad = ~found & self.covered
        if bad.any():
            expression = self.description.transfers[transfer.name]
            low = magnitude[0] < 1
            kind = "is under unity at 0.1 Hz" if low[tuple(np.argwhere(bad)[0])] else "does not fall to unity by 1 GHz"
            self._raise(InputError(self.path, expression.line, f"transfer {transfer.name}: |T| {kind} "
                                                               f"{self.place(bad)}"))
        index = np.argmax(falls, axis=0)
        take = functools.partial(np.take_along_axis, axis=0)
        place = index[None]
        with np.errstate(all="ignore"):
            upper, lower = np.log(take(magnitude, place)[0]), np.log(take(magnitude, place + 1)[0])
            share = upper / (upper - lower)
        logs = np.log(frequencies)
        crossing = np.exp(logs[index] + share * (logs[index + 1] - logs[index]))
        angle = take(phase, place)[0] + share * (take(phase, place + 1)[0] - take(phase, place)[0])
        return crossing, angle

    def _dc(self, transfer):
        """the real part of a transfer function at 0.1 Hz"""
        return self.response(transfer)[1][0].real

    def _unity(self, transfer):
        """Hz, the unity-gain frequency of a loop"""
        return self._crossing(transfer)[0]

    def _margin(self, transfer):
        """degrees, 180 plus the loop's phase at its unity-gain frequency, the phase taken from 0.1 Hz"""
        return 180.0 + np.degrees(self._crossing(transfer)[1])

    def _sigma_vt(self, device):
        """V, the threshold sigma of one side from the kit's Pelgrom coefficient"""
        spec = self._spec(device)
        geometry = self.geometry[spec.name]
        return AVT[spec.model] / math.sqrt(geometry.side * geometry.l)

    # nodes, figures and constraints

    def bracket(self, node, name=None):
        ends = node.between[name] if isinstance(node, Group) else node.between
        name = name or node.name
        return tuple(np.broadcast_to(self.evaluate(end, f"node {name}: between"), self.shape) for end in ends)

    def start_nodes(self):
        """Every node at the middle of its bracket, in order; {node: (low, high)}."""
        brackets = {}
        for node in self.description.nodes:
            for name in node_names([node]):
                low, high = brackets[name] = self.bracket(node, name)
                self.set(name, (low + high) / 2)
        return brackets

    def _masked(self):
        """The first reason that a lookup of the last evaluation was masked for, element by element."""
        return lut.first_reason(*self.reasons) if self.reasons else np.zeros(self.shape, dtype=np.int8)

    def _unsolved(self, solution):
        """(mask of the corners that a solve left without a solution, the first of them, why in words)"""
        failed = (solution.reason != lut.INSIDE) & self.covered
        if not failed.any():
            return failed, None, ""
        where = tuple(np.argwhere(failed)[0])
        code = int(solution.reason[where])
        words = {lut.NO_ZERO: "no zero", lut.UNSETTLED: "no settled zero"}
        return failed, where, words.get(code, lut.REASONS.get(code, "masked"))

    def solve_group(self, group):
        """The group's nodes together at every corner, by Newton steps on its residuals from the middle of each
        bracket; a corner where they do not settle inside the brackets, or leave the table, is an error that names
        the group and the corner."""
        brackets = [self.bracket(group, name) for name in group.unknowns]
        low = np.array([low for low, _ in brackets])
        high = np.array([high for _, high in brackets])
        strict, self.strict = self.strict, False

        def function(x):
            for name, value in zip(group.unknowns, x):
                self.set(name, value)
            self.reasons = []
            residuals = np.array([np.broadcast_to(self.evaluate(zero, f"node group {group.name}: zero",
                                                                finite=False), self.shape)
                                  for zero in group.zeros])
            return residuals, self._masked()

        try:
            solution = lut.solve_system(function, low, high)
        finally:
            self.strict = strict
        failed, where, reason = self._unsolved(solution)
        if failed.any():
            raise InputError(self.path, group.line, f"node group {group.name}: {reason} inside its brackets "
                                                    f"{self.place(failed)}")
        for name, value in zip(group.unknowns, solution.x):
            self.set(name, np.where(self.covered, value, np.nanmean(value)))
        self.evaluations += solution.evaluations
        return solution

    def solve(self, node):
        """Each node's voltage at every corner; a corner without a zero in its bracket, or off the table, is an
        error that names the node and the corner."""
        if isinstance(node, Group):
            return self.solve_group(node)
        low, high = self.bracket(node)
        strict, self.strict = self.strict, False

        def function(x):
            self.set(node.name, x)
            self.reasons = []
            residual = self.evaluate(node.zero, f"node {node.name}: zero", finite=False)
            slope = (self.evaluate(node.slope, f"node {node.name}: slope", finite=False) if node.slope
                     else None)
            return residual, slope, self._masked()

        try:
            solution = lut.solve(function, low, high)
        finally:
            self.strict = strict
        failed, where, reason = self._unsolved(solution)
        if failed.any():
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
    gm/ID, or its current at its own gate voltage, and the finger count with it, in a fixed-point loop with the
    nodes."""
    path = description.path
    nmos = tables["sg13_lv_nmos"]
    c, t = nmos.corner_index("tt", SIZING[1])
    # The loop solves its nodes at this corner alone, because a half-settled geometry may have no operating point
    # at another.
    typical = [corner for corner in description.corners if nmos.corner_index(corner.process, corner.temp) == (c, t)]
    if not typical:
        raise InputError(description.limits, 0, f"no tt corner at {SIZING[1]:g} C, where the widths are set")
    geometry = {}
    block = Block(dataclasses.replace(description, corners=typical[:1]), tables, geometry)
    block.start_nodes()
    steps = {}  # name: (width, last correction, damping)
    for step in range(SETTLE_STEPS):
        previous = dict(geometry)
        pending = list(description.nodes)
        for spec in description.devices.values():
            if spec.current is not None and spec.gmid is None:
                pending = _solve_ready(description, block, pending, geometry)
            if spec.capacitor:
                geometry[spec.name] = _plate(path, spec, block, (c, t))
                continue
            if spec.copy is not None:
                other = geometry[spec.copy]
                geometry[spec.name] = Geometry(other.l, other.w, other.ng, spec.units)
                continue
            length = float(np.asarray(block.evaluate(spec.l, f"{spec.name}: l")).flat[0])
            if spec.width is not None:
                width = float(np.broadcast_to(block.evaluate(spec.width, f"{spec.name}: width"), block.shape)[c, t])
            else:
                width = _from_current(path, spec, block, tables, geometry, length, (c, t))
                width = _damped(steps, spec.name, width)
            w, ng = fingers_of(path, spec, width / spec.units, block, geometry)
            geometry[spec.name] = Geometry(round(length, 6), w, ng, spec.units)
        # A node may have no zero while the widths are still moving; it must have one once they settle.
        block.cache.clear()
        failure = None
        try:
            for node in description.nodes:
                block.solve(node)
        except InputError as error:
            failure = error
        if geometry == previous:
            if failure:
                raise failure
            return geometry, step + 1
    raise failure or InputError(path, 1, f"the widths did not settle in {SETTLE_STEPS} steps of the fixed-point "
                                         f"loop")


def _damped(steps, name, width):
    """The width that the loop takes: a width whose correction turns back on itself, as M8's does through the
    node that M9 sets on its drain, takes half the step it took before."""
    if name not in steps:
        steps[name] = (width, 0.0, 1.0)
        return width
    last, correction, damping = steps[name]
    if (width - last) * correction < 0:
        damping = max(damping / 2, 1 / 16)
    taken = last + damping * (width - last)
    steps[name] = (taken, width - last, damping)
    return taken


def _solve_ready(description, block, pending, geometry):
    """Solves the pending nodes, in order, whose devices all have a geometry, so that a device sized at its own
    gate voltage sees that node solved. Returns the nodes left."""
    pending = list(pending)
    while pending:
        node = pending[0]
        expressions = node.zeros + [end for ends in node.between.values() for end in ends] \
            if isinstance(node, Group) else [node.zero, *node.between] + ([node.slope] if node.slope else [])
        devices = {name for expression in expressions for name in expression.names} & set(description.devices)
        if not devices <= set(geometry):
            break
        block.cache.clear()
        try:
            block.solve(pending.pop(0))
        except InputError:
            return []
    return pending


def _plate(path, spec, block, place):
    """A square top plate that gives the capacitance at cap_typ and 27 C, on the 10 nm grid."""
    farad = float(np.broadcast_to(block.evaluate(spec.capacitance, f"{spec.name}: capacitance"), block.shape)[place])
    if not farad > 0:
        raise InputError(path, spec.line, f"{spec.name}: a capacitance of {farad:g} F can't be drawn")
    edge = 4 * MIM_EDGE
    side = (-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA * farad)) / (2 * MIM_AREA) * 1e6
    side = max(_grid(side), sizes.MIN_MIM_UM)
    if side * side > sizes.MAX_MIM_UM2:
        raise InputError(path, spec.line, f"{spec.name}: {farad:g} F needs a plate of {side:g} um by {side:g} um, "
                                          f"over the kit's {sizes.MAX_MIM_UM2:g} um2")
    return Geometry(side, side, 1, 1)


def _from_current(path, spec, block, tables, geometry, length, place):
    """Whole width of one side that carries the device's current at tt and 27 C: at its gm/ID where it has one,
    and otherwise at the gate voltage that its own vgs gives, for a gate that another device sets."""
    current = float(np.broadcast_to(block.evaluate(spec.current, f"{spec.name}: current"), block.shape)[place])
    bias = {name: float(np.broadcast_to(block.evaluate(spec.terminals[name], f"{spec.name}: {name}"),
                                        block.shape)[place]) for name in TERMINALS}
    previous = geometry.get(spec.name)
    finger = previous.finger if previous else min(sizes.MAX_FINGER_UM, 1.0)
    table = tables[spec.model]
    vgs = bias["vgs"]
    if spec.gmid is not None:
        gmid = float(np.broadcast_to(block.evaluate(spec.gmid, f"{spec.name}: gmid"), block.shape)[place])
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
        if spec.capacitor:
            continue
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
    names = description.node_names()
    owner = {name: node for node in description.nodes for name in node_names([node])}
    for index, name in enumerate(names):
        node = owner[name]
        low, high = brackets[name]
        for end in (low, high):
            block.set(name, end)
            # a later bracket may follow this node, as M9's source follows V1
            for later in names[index + 1:]:
                start, stop = block.bracket(owner[later], later)
                block.set(later, (start + stop) / 2)
            for spec in description.devices.values():
                if spec.capacitor:
                    continue
                axes = tables[spec.model].axes
                for terminal in TERMINALS:
                    if name not in spec.terminals[terminal].names:
                        continue
                    value = np.broadcast_to(block.evaluate(spec.terminals[terminal], f"{spec.name}: {terminal}"),
                                            block.shape)
                    axis = axes[terminal]
                    off = ((value < axis[0] - lut.SNAP) | (value > axis[-1] + lut.SNAP)) & block.covered
                    if off.any():
                        where = tuple(np.argwhere(off)[0])
                        raise InputError(description.path, node.line,
                                         f"node {name}: at {float(end[where]):g} V its bracket puts {terminal} "
                                         f"of {spec.name} at {float(value[where]):g} V, outside the table's "
                                         f"{axis[0]:g} to {axis[-1]:g} V ({block.corner(where)})")
        block.set(name, (low + high) / 2)
        block.start_nodes()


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
        if spec.capacitor:
            lines.append(f"| {spec.name} | {', '.join(spec.instances)} | {spec.model} | {geometry.w:g} | "
                         f"{geometry.l:g} | | | {geometry.units} | {float(block._cap(handle)[c, t]) * 1e12:.4g} pF "
                         f"| | | | | |")
            continue
        current, gm, gmb, gds = (float(block.whole(quantity, handle)[c, t]) for quantity in ("id", "gm", "gmb", "gds"))
        lines.append(f"| {spec.name} | {', '.join(spec.instances)} | {spec.model} | {geometry.w:g} | {geometry.l:g} | "
                     f"{geometry.ng} | {geometry.finger:.3g} | {geometry.units} | {current * 1e6:.4g} | "
                     f"{gm / current:.3g} | {gm * 1e6:.4g} | {gmb * 1e6:.4g} | {gds * 1e9:.4g} | "
                     f"{float(block._ft(handle)[c, t]) / 1e6:.4g} |")
    lines += ["", "## Constraints", "",
              "| row | figure | worst | corner | limit | guard | margin | holds |", "|---|---|---|---|---|---|---|---|"]
    for constraint, corner, value, margin in block.constraints():
        row = constraint.row
        limit = ", ".join(f"{word} {value:g}" for word, value in (("min", row.low), ("max", row.high))
                          if value is not None)
        lines.append(f"| {row.name} | `{constraint.figure.text}` | {value:.4g} | {corner} | {limit} {row.unit} | "
                     f"{constraint.guard:g} | {margin:.4g} | {'yes' if margin >= 0 else 'no'} |")
    names = description.node_names() + list(description.figures)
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
            if spec.capacitor:
                lines.append(f"  {name}: {{model: {spec.model}, w: {shape.w:g}, l: {shape.l:g}, cell: {spec.cell}}}")
                continue
            lines.append(f"  {name}: {{model: {spec.model}, w: {shape.w:g}, l: {shape.l:g}, ng: {shape.ng}{units}, "
                         f"cell: {spec.cell}}}")
    return "\n".join(lines) + "\n"


GENERATED = re.compile(r"# Written by analogsizer size from (?P<source>.+?): `(?P<command>[^`]+)`, "
                       r"(?P<commit>commit \w+( with uncommitted changes)?|no git commit)\.")


def differences(committed, fresh):
    """[(line, committed line, fresh line)] where a committed sizes file is not what a fresh run of size writes.
    The first line's commit is left out, because a file can't name the commit that holds it."""
    old, new = committed.splitlines(), fresh.splitlines()
    found = []
    for number in range(max(len(old), len(new))):
        left = old[number] if number < len(old) else ""
        right = new[number] if number < len(new) else ""
        if number == 0:
            heads = [GENERATED.fullmatch(line) for line in (left, right)]
            if all(heads) and heads[0].group("source", "command") == heads[1].group("source", "command"):
                continue
        if left != right:
            found.append((number + 1, left, right))
    return found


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
