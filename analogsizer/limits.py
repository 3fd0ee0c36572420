"""Corners and rows of a sign-off configuration or limits file, as the hand runs read them."""

import dataclasses
import tomllib

from .errors import InputError
from .files import read_text

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAPS = ("typ", "wcs", "bcs")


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


def _table(path):
    text = read_text(path, "limits file")
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, getattr(error, "lineno", 0), f"not TOML: {error}") from None


def corners(path):
    """Every [[corner]] of the file, in its order."""
    found = []
    for entry in _table(path).get("corner", []):
        name = entry.get("name")
        if entry.get("process") not in PROCESSES or not isinstance(entry.get("temp"), (int, float)):
            raise InputError(path, 0, f"corner {name!r} needs a process of {', '.join(PROCESSES)} and a temp")
        cap = entry.get("cap", "typ")
        if cap not in CAPS:
            raise InputError(path, 0, f"corner {name!r}: cap {cap!r} is none of {', '.join(CAPS)}")
        found.append(Corner(name, entry["process"], entry["temp"], entry.get("vdd", 1.2), cap))
    if not found:
        raise InputError(path, 0, "there is no [[corner]] entry")
    return found


def rows(*paths):
    """Every [[spec]] row of the files, in their order."""
    found = []
    for path in paths:
        for entry in _table(path).get("spec", []):
            name, figure = entry.get("name"), entry.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
                raise InputError(path, 0, f"a [[spec]] row needs a name and a figure BENCH.NAME, not {entry!r}")
            found.append(Row(name, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                             bool(entry.get("stretch", False))))
    return found
