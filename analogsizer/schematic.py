"""Writes the sizes of a sizes file into the MOS instances of an xschem schematic."""

import dataclasses
import re
from pathlib import Path

from . import sizes
from .errors import InputError
from .files import read_text, replacing

# The fields of each record, "n" for a number and "{" for a brace field, and how the file format names them
_FIELDS = {
    "v": ("{", "{version}"), "G": ("{", "{text}"), "K": ("{", "{properties}"), "V": ("{", "{text}"),
    "S": ("{", "{text}"), "E": ("{", "{text}"), "F": ("{", "{text}"),
    "L": ("nnnnn{", "layer x1 y1 x2 y2 {properties}"), "B": ("nnnnn{", "layer x1 y1 x2 y2 {properties}"),
    "A": ("nnnnnn{", "layer x y radius start sweep {properties}"), "N": ("nnnn{", "x1 y1 x2 y2 {properties}"),
    "P": (None, "layer points x1 y1 x2 y2 ... {properties}"),
    "T": ("{nnnnnn{", "{text} x y rotation flip xscale yscale {properties}"),
    "C": ("{nnnn{", "{symbol} x y rotation flip {properties}"),
}
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_KEY = re.compile(r"([^\s=\"]+)=")
_DEVICE_SYMBOL = re.compile(r"sg13_\w*[np]mos|cap_cmim")


@dataclasses.dataclass
class Attribute:
    value: str
    start: int  # offsets of the value in the whole file
    end: int
    line: int


@dataclasses.dataclass
class Instance:
    symbol: str
    line: int
    start: int  # offset of the record's C
    properties_start: int  # offsets inside the braces of the last field
    properties_end: int
    attributes: dict

    @property
    def name(self):
        return self.attributes["name"].value if "name" in self.attributes else None


def format_um(value):
    """Lengths as xschem shows them, 20.0 as 20u and 2.8 as 2.8u."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return f"{text}u"


# file reading

def _brace(path, text, start, line):
    """End offset (after the closing brace) of the brace field opening at start."""
    position = start + 1
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "}":
            return position + 1
        position += 1
    raise InputError(path, line, "a '{' field is never closed")


def _attributes(path, text, start, end, line):
    """{key: Attribute} of an instance's property string text[start:end]."""
    found, position = {}, start
    while True:
        while position < end and text[position] in " \t\n":
            position += 1
        if position >= end:
            return found
        match = _KEY.match(text, position, end)
        at_line = line + text.count("\n", start, position)
        if not match:
            raise InputError(path, at_line, f"cannot read the property at {text[position:end].split()[0][:40]!r}")
        key, value_start = match[1], match.end()
        if text.startswith('"', value_start):
            value_end = value_start + 1
            while value_end < end and text[value_end] != '"':
                value_end += 2 if text[value_end] == "\\" else 1
            if value_end >= end:
                raise InputError(path, at_line, f"the quoted value of {key} is never closed")
            value_end += 1
        else:
            value_end = value_start
            while value_end < end and text[value_end] not in " \t\n":
                value_end += 1
        if key in found:
            raise InputError(path, at_line, f"property {key} is given twice")
        found[key] = Attribute(text[value_start:value_end], value_start, value_end, at_line)
        position = value_end


def _record(path, text, position, line):
    """The fields of the record at position as (kind, start, end, line), the offset of its end and its last line."""
    fields = []
    while position < len(text) and text[position] != "\n":
        if text[position] in " \t":
            position += 1
        elif text[position] == "{":
            end = _brace(path, text, position, line)
            fields.append(("{", position + 1, end - 1, line))
            line += text.count("\n", position, end)
            position = end
        else:
            end = position
            while end < len(text) and text[end] not in " \t\n{":
                end += 1
            fields.append(("n", position, end, line))
            position = end
    return fields, position, line


def read_instances(path, text):
    """Every C record of an xschem file, with each record checked against its tag's fields."""
    instances, position, line = [], 0, 1
    while position < len(text):
        if text[position] == "\n":
            position, line = position + 1, line + 1
            continue
        tag = text[position]
        if tag in "[]":
            raise InputError(path, line, "embedded symbols are not supported; save the schematic without them")
        if tag not in _FIELDS or text[position + 1:position + 2] != " ":
            raise InputError(path, line, f"not an xschem record: {text[position:].split(chr(10))[0][:60]!r}")
        record_start = position
        fields, position, last_line = _record(path, text, position + 2, line)
        kinds = "".join(kind for kind, *_ in fields)
        for kind, start, end, at_line in fields:
            if kind == "n" and not _NUMBER.fullmatch(text, start, end):
                raise InputError(path, at_line, f"{tag} record: {text[start:end][:40]!r} is not a number")
        pattern, description = _FIELDS[tag]
        if tag == "P" and len(fields) > 2:
            points = text[fields[1][1]:fields[1][2]]
            pattern = "nn" + "nn" * int(points) + "{" if points.isdigit() else None
        if kinds != pattern:
            raise InputError(path, line, f"{tag} record: the fields do not read as {tag} {description}")
        if tag == "C":
            _, symbol_start, symbol_end, _ = fields[0]
            _, properties_start, properties_end, properties_line = fields[-1]
            attributes = _attributes(path, text, properties_start, properties_end, properties_line)
            instances.append(Instance(text[symbol_start:symbol_end], line, record_start, properties_start, properties_end,
                                      attributes))
        line = last_line
    return instances


# instances against the sizes file

def entry_of(name, devices, drawn_in_units=()):
    """The sizes entry that an instance belongs to: its own name, or for a unit such as M3A2 the entry M3A. Units
    belong to an entry of more than one unit, or to one of drawn_in_units, which a schematic draws as units."""
    if name in devices:
        return name
    digits = re.search(r"\d+$", name)
    if not digits:
        return None
    for cut in range(digits.start(), len(name)):
        if name[:cut] in devices and (devices[name[:cut]].units > 1 or name[:cut] in drawn_in_units):
            return name[:cut]
    return None


def drawn_in_units(instances, devices):
    """The entries that a schematic draws as two or more numbered units, whatever units the sizes file asks for."""
    counts = {}
    for instance in instances:
        if instance.name is not None and instance.name not in devices:
            owner = entry_of(instance.name, devices, devices)
            if owner is not None:
                counts[owner] = counts.get(owner, 0) + 1
    return {owner for owner, count in counts.items() if count > 1}


def unit_names(device):
    """The instance names of an entry: its own name, or M3A1 to M3A4 for four units."""
    return [device.name] if device.units == 1 else [f"{device.name}{unit}" for unit in range(1, device.units + 1)]


def mos_values(schematic_path, instances, sizes_path, devices):
    """({instance name: {key: text}} for every MOS and MIM instance to keep, {entry: names of the units it leaves
    out}), after every instance and entry of the schematic's cell has been matched. Entries that name another
    cell are left to that cell's schematic.

    An entry that the schematic draws as units NAME1 to NAMEn may ask for fewer: the units beyond its count are
    left out, and a single one left is named NAME."""
    cell = Path(schematic_path).stem
    every, devices = devices, sizes.of_cell(devices, cell)
    in_units = drawn_in_units(instances, devices)
    values, owned, seen = {}, {name: [] for name in devices}, {}
    left_out = {}
    for instance in instances:
        name = instance.name
        if name is not None and name in seen:
            raise InputError(schematic_path, instance.line, f"instance name {name} is used twice (also line {seen[name]})")
        if name is not None:
            seen[name] = instance.line
        if not _DEVICE_SYMBOL.fullmatch(Path(instance.symbol).stem):
            continue
        if name is None:
            raise InputError(schematic_path, instance.line, f"the {instance.symbol} instance has no name")
        owner = entry_of(name, devices, in_units)
        if owner is None:
            elsewhere = entry_of(name, every)
            where = f" for cell {cell}; line {every[elsewhere].line} gives it to cell {every[elsewhere].cell}" if elsewhere else ""
            raise InputError(schematic_path, instance.line, f"{name} has no entry in {sizes_path}{where}")
        device = devices[owner]
        if owner in in_units and name != owner and int(name[len(owner):]) > device.units:
            left_out.setdefault(owner, []).append(name)
            continue
        if name not in unit_names(device) and not (owner in in_units and name == f"{owner}1"):
            raise InputError(schematic_path, instance.line,
                             f"{name}: {owner} has units: {device.units} in {sizes_path} line {device.line}, "
                             f"so its instances are {', '.join(unit_names(device))}")
        model = instance.attributes.get("model")
        drawn = model.value.strip('"') if model else Path(instance.symbol).stem
        if drawn != device.model:
            raise InputError(schematic_path, model.line if model else instance.line,
                             f"{name} is drawn as {drawn}, but {sizes_path} line {device.line} gives {device.model}")
        owned[owner].append(name)
        values[name] = {"w": format_um(device.w), "l": format_um(device.l)}
        if name not in unit_names(device):
            values[name]["name"] = owner
        if not device.capacitor:
            values[name]["ng"] = str(device.ng)

    for owner, names in owned.items():
        device = devices[owner]
        if not names:
            raise InputError(sizes_path, device.line, f"{owner} has no instance in {schematic_path}")
        if len(names) != device.units:
            raise InputError(sizes_path, device.line,
                             f"{owner} has units: {device.units}, but {schematic_path} holds {len(names)} of them "
                             f"({', '.join(names)})")
    return values, left_out


# writing

def apply_values(text, instances, values, left_out=()):
    """text with the given attributes of the named instances set, a missing one added after the last, and the
    records of the instances in left_out taken out."""
    edits = []
    for instance in instances:
        if instance.name in left_out:
            end = instance.properties_end + 1
            edits.append((instance.start, end + text.startswith("\n", end), ""))
            continue
        wanted = values.get(instance.name)
        if not wanted:
            continue
        separator = "\n" if "\n" in text[instance.properties_start:instance.properties_end] else " "
        last_end = max(attribute.end for attribute in instance.attributes.values())
        added = ""
        for key, value in wanted.items():
            if key in instance.attributes:
                edits.append((instance.attributes[key].start, instance.attributes[key].end, value))
            else:
                added += f"{separator}{key}={value}"
        if added:
            edits.append((last_end, last_end, added))
    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text


def rewrite(source, sizes_path, out):
    """Writes source to out with w, l and ng of every MOS instance, and w and l of every MIM capacitor, taken
    from the sizes file. Returns a line for each entry whose units beyond its count were left out."""
    text = read_text(source, "schematic")
    devices = sizes.read(sizes_path)
    instances = read_instances(source, text)
    values, left_out = mos_values(source, instances, sizes_path, devices)
    removed = {name for names in left_out.values() for name in names}
    with replacing(out) as temporary:
        temporary.write_text(apply_values(text, instances, values, removed), encoding="utf-8", newline="")

    notes = []
    for owner, names in left_out.items():
        device = devices[owner]
        note = f"{owner} has units: {device.units} in {sizes_path} line {device.line}, so {_listed(names)} left out"
        renamed = [name for name, wanted in values.items() if wanted.get("name") == owner]
        notes.append(note + "".join(f" and {name} is named {owner}" for name in renamed))
    return notes


def _listed(names):
    if len(names) == 1:
        return f"{names[0]} is"
    return f"{', '.join(names[:-1])} and {names[-1]} are"
