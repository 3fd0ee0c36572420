"""Corners and rows of a sign-off configuration or limits file, as the hand runs read them."""

import dataclasses
import math
import re
import tomllib

from .errors import InputError
from .files import read_text

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS = ("typ", "wcs", "bcs")
# tomllib on Python 3.11 gives the place only in its message
PLACE = re.compile(r"\(at line (\d+), column \d+\)")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    cap: str  # the MIM capacitor's section: typ, wcs or bcs


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str  # BENCH.NAME
    low: float | None
    high: float | None
    unit: str
    stretch: bool


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _entries(path, key):
    """The [[key]] tables of the file, each with the line of its header."""
    text = read_text(path, "limits file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        place = PLACE.search(str(error))
        raise InputError(path, int(place[1]) if place else 0, f"not TOML: {error}") from None
    entries = table.get(key, [])
    header = re.compile(rf"^\s*\[\[\s*{key}\s*\]\]\s*(#.*)?$")
    single = re.compile(rf"^\s*\[\s*{key}\s*\]\s*(#.*)?$")
    headers = [number for number, line in enumerate(text.splitlines(), 1) if header.match(line)]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries) \
            or len(headers) != len(entries):
        line = next((number for number, line in enumerate(text.splitlines(), 1) if single.match(line)), 0)
        raise InputError(path, line, f"{key} must be an array of tables, each headed [[{key}]]")
    return list(zip(headers, entries))


def corners(path):
    """Every [[corner]] of the file, in its order."""
    found, seen = [], set()
    for line, entry in _entries(path, "corner"):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise InputError(path, line, "a corner needs a name")
        if name in seen:
            raise InputError(path, line, f"corner {name} is given twice")
        seen.add(name)
        if entry.get("process") not in PROCESSES:
            raise InputError(path, line, f"corner {name}: the process must be one of {', '.join(PROCESSES)}")
        for key, default in (("temp", None), ("vdd", 1.2)):
            if not _number(entry.get(key, default)):
                raise InputError(path, line, f"corner {name}: {key} must be a number, not {entry.get(key)!r}")
        cap = entry.get("cap", "typ")
        if cap not in CAPS:
            raise InputError(path, line, f"corner {name}: cap {cap!r} is none of {', '.join(CAPS)}")
        found.append(Corner(name, entry["process"], entry["temp"], entry.get("vdd", 1.2), cap))
    if not found:
        raise InputError(path, 0, "there is no [[corner]] entry")
    return found


def rows(*paths):
    """Every [[spec]] row of the files, in their order."""
    found = []
    for path in paths:
        for line, entry in _entries(path, "spec"):
            name, figure = entry.get("name"), entry.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
                raise InputError(path, line, "a [[spec]] row needs a name and a figure BENCH.NAME")
            low, high = entry.get("min"), entry.get("max")
            for key, value in (("min", low), ("max", high)):
                if value is not None and not _number(value):
                    raise InputError(path, line, f"row {name}: {key} must be a number, not {value!r}")
            if low is not None and high is not None and low > high:
                raise InputError(path, line, f"row {name}: min {low:g} is above max {high:g}")
            found.append(Row(name, figure, low, high, entry.get("unit", ""), bool(entry.get("stretch", False))))
    return found
