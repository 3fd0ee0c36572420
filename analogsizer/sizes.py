"""Reading a block's sizes file (blocks/NAME.sizes.yaml)."""

import dataclasses
import math
from pathlib import Path

import yaml

from .errors import InputError
from .files import compose, read_text

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim",)
MIN_W_UM, MIN_L_UM, MAX_FINGER_UM, GRID_UM = 0.15, 0.13, 5.0, 0.01
# the kit's cap_cmim rules Mim.a (least side) and Mim.g (largest area of one capacitor)
MIN_MIM_UM, MAX_MIM_UM2 = 1.14, 5625.0


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float  # um, all fingers of one instance
    l: float  # um
    ng: int
    units: int  # parallel instances, each of w and ng
    line: int
    cell: str | None = None  # the schematic that draws it; None for any

    @property
    def finger_w(self):
        return self.w / self.ng

    @property
    def capacitor(self):
        return self.model in CAPACITORS


def check_device(path, line, name, model, w, l, ng, units=1):
    """The same limits hold for a sizes file and for a primitive drawn from code."""
    if model not in MODELS:
        raise InputError(path, line, f"{name}: unknown model {model!r}; the models are {', '.join(MODELS)}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(path, line, f"{name}: {key} must be a number in um, not {value!r}")
    for key, value in (("ng", ng), ("units", units)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise InputError(path, line, f"{name}: {key} must be a whole number of at least 1, not {value!r}")
    if l < MIN_L_UM - 1e-9:
        raise InputError(path, line, f"{name}: l = {l:g} um is under the kit's {MIN_L_UM:g} um")
    if w / ng < MIN_W_UM - 1e-9:
        raise InputError(path, line, f"{name}: a finger of {w / ng:g} um is under the kit's {MIN_W_UM:g} um")
    for key, value in (("finger width", w / ng), ("l", l)):
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise InputError(path, line, f"{name}: {key} = {value:g} um is off the {GRID_UM * 1000:g} nm grid")


def check_capacitor(path, line, name, model, w, l, units=1):
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise InputError(path, line, f"{name}: {key} must be a number in um, not {value!r}")
        if value < MIN_MIM_UM - 1e-9:
            raise InputError(path, line, f"{name}: {key} = {value:g} um is under the kit's {MIN_MIM_UM:g} um for {model}")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise InputError(path, line, f"{name}: {key} = {value:g} um is off the {GRID_UM * 1000:g} nm grid")
    if w * l > MAX_MIM_UM2 + 1e-6:
        raise InputError(path, line, f"{name}: {w:g} um by {l:g} um is over the kit's {MAX_MIM_UM2:g} um2 for {model}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise InputError(path, line, f"{name}: units must be a whole number of at least 1, not {units!r}")


def block_name(path):
    """The file's 'block' entry, the cell at the top of the block's schematics, or None."""
    try:
        top = yaml.safe_load(read_text(path, "sizes file"))
    except yaml.YAMLError:
        return None
    name = top.get("block") if isinstance(top, dict) else None
    return name if isinstance(name, str) else None


def of_cell(devices, cell):
    """The entries that the schematic of cell draws: its own and those that name no cell."""
    return {name: device for name, device in devices.items() if device.cell in (None, cell)}


def devices_line(path):
    """Line of the file's 'devices' key, for a device that is missing altogether."""
    root = compose(path, "sizes file")
    for key, _ in root.value if isinstance(root, yaml.MappingNode) else []:
        if key.value == "devices":
            return key.start_mark.line + 1
    return 0


def read(path):
    """{device name: Device}, with every fault named by file and line. Nothing is written."""
    path = Path(path)
    root = compose(path, "sizes file")
    if not isinstance(root, yaml.MappingNode):
        raise InputError(path, 1, "the file must be a mapping with a 'devices' entry")
    top = {key.value: value for key, value in root.value}
    devices = top.get("devices")
    if not isinstance(devices, yaml.MappingNode) or not devices.value:
        raise InputError(path, root.start_mark.line + 1, "there is no 'devices' mapping")
    found = {}
    for key, node in devices.value:
        line = key.start_mark.line + 1
        if key.value in found:
            raise InputError(path, line, f"{key.value} is given twice")
        if not isinstance(node, yaml.MappingNode):
            raise InputError(path, line, f"{key.value} must map model, w, l and ng")
        entry = yaml.safe_load(yaml.serialize(node))
        capacitor = entry.get("model") in CAPACITORS
        allowed = {"model", "w", "l", "units", "cell"} | (set() if capacitor else {"ng"})
        unknown = set(entry) - allowed
        missing = {"model", "w", "l"} - set(entry) | (set() if capacitor else {"ng"} - set(entry))
        if unknown or missing:
            words = [f"{kind} key{'s' * (len(keys) > 1)} {', '.join(map(repr, sorted(keys, key=str)))}"
                     for kind, keys in (("unknown", unknown), ("missing", missing)) if keys]
            keys = "model, w, l, units and cell" if capacitor else "model, w, l, ng, units and cell"
            raise InputError(path, line, f"{key.value}: {'; '.join(words)}; the keys are {keys}")
        if entry["model"] not in MODELS + CAPACITORS:
            raise InputError(path, line, f"{key.value}: unknown model {entry['model']!r}; the models are "
                                         f"{', '.join(MODELS + CAPACITORS)}")
        units = entry.get("units", 1)
        cell = entry.get("cell")
        if cell is not None and (not isinstance(cell, str) or not cell.isidentifier()):
            raise InputError(path, line, f"{key.value}: cell must be the name of a schematic, not {cell!r}")
        if capacitor:
            check_capacitor(path, line, key.value, entry["model"], entry["w"], entry["l"], units)
            found[key.value] = Device(key.value, entry["model"], float(entry["w"]), float(entry["l"]), 1, units, line,
                                      cell)
            continue
        check_device(path, line, key.value, entry["model"], entry["w"], entry["l"], entry["ng"], units)
        if entry["w"] / entry["ng"] > MAX_FINGER_UM + 1e-9:
            raise InputError(path, line, f"{key.value}: a finger of {entry['w'] / entry['ng']:g} um is over {MAX_FINGER_UM:g} um; use more fingers")
        found[key.value] = Device(key.value, entry["model"], float(entry["w"]), float(entry["l"]), entry["ng"], units,
                                  line, cell)
    return found
