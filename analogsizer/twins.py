"""Compare the transistors that `signoff extract` finds in the two cells of a twin pair."""

import argparse
import dataclasses
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from .errors import InputError
from .files import read_text

TOLERANCE = 0.01
FIGURES = ("w", "l", "fingers", "as", "ad", "ps", "pd")
PARAMETERS = ("w", "l", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
# Wire resistors and capacitors as signoff writes them: name, two nodes and a plain value.
WIRE = re.compile(r"[RC]\w*\s+\S+\s+\S+\s+\S+", re.I)


@dataclasses.dataclass
class Device:
    model: str
    gate: str
    body: str
    source: str
    drain: str
    w: float = 0.0  # um, all fingers
    lengths: set = dataclasses.field(default_factory=set)
    fingers: int = 0
    areas: dict = dataclasses.field(default_factory=lambda: defaultdict(float))  # um2 on each diffusion net
    perimeters: dict = dataclasses.field(default_factory=lambda: defaultdict(float))  # um
    shown: dict = dataclasses.field(default_factory=dict)  # net names as written

    @property
    def name(self):
        nets = {role: self.shown.get(net, net) for role, net in (("D", self.drain), ("G", self.gate), ("S", self.source), ("B", self.body))}
        return f"{self.model} " + " ".join(f"{role}={net}" for role, net in nets.items())

    def figures(self):
        return {"w": self.w, "l": max(self.lengths), "fingers": self.fingers, "as": self.areas[self.source], "ad": self.areas[self.drain],
                "ps": self.perimeters[self.source], "pd": self.perimeters[self.drain]}


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def _lines(whole):
    """(line number, text) with continuation lines joined."""
    joined = []
    for index, text in enumerate(whole.splitlines(), 1):
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((index, text))
    return joined


def _net(node):
    """signoff names the pieces of a net NET__PIECE when it extracts resistance."""
    return node.split("__")[0]


def read(path):
    """{(model, gate, body, diffusion nets): Device} from one extracted netlist.

    Magic writes a line for each finger and shares a diffusion between the fingers on it, so the fingers of one
    device, found by the nets of their terminals, are summed. A finger whose drain, gate and source are one net is
    a dummy and is left out, as signoff's LVS does."""
    path = Path(path)
    if not path.exists():
        raise InputError(path, 0, "no such extracted netlist; run `signoff extract` first")
    devices, found = {}, 0
    for line, text in _lines(read_text(path, "extracted netlist")):
        words = text.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".global"):
            continue
        if WIRE.fullmatch(text.strip()) and number(words[3]) is not None:
            continue
        if words[0][0].upper() not in "XM":
            raise InputError(path, line, f"cannot read this line: {text.strip()[:80]}")
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or not re.fullmatch(r"sg13_\w+_[np]mos", nodes[-1].lower()):
            raise InputError(path, line, f"{words[0]}: a transistor line needs four nodes and an sg13 MOS model: {text.strip()[:80]}")
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise InputError(path, line, f"{words[0]}: the extraction gives no {', '.join(missing)}, so the device can't be compared")
        sizes = {key: number(values[key]) for key in (*PARAMETERS, *(("m",) if "m" in values else ()))}
        if any(value is None for value in sizes.values()):
            raise InputError(path, line, f"{words[0]}: cannot read the sizes in {text.strip()[:80]}")
        drain, gate, source, body = (_net(node).lower() for node in nodes[:4])
        found += 1
        if drain == gate == source:
            continue
        copies = sizes.get("m", 1.0)
        key = (nodes[-1].lower(), gate, body, tuple(sorted((drain, source))))
        if key not in devices:
            shown = {_net(node).lower(): _net(node) for node in nodes[:4]}
            first, second = key[3]
            if second.startswith("s") and not first.startswith("s"):
                first, second = second, first
            devices[key] = Device(key[0], gate, body, first, second, shown=shown)
        device = devices[key]
        device.w += sizes["w"] * 1e6 * copies
        device.lengths.add(round(sizes["l"] * 1e6, 6))
        device.fingers += round(copies)
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device.areas[node] += sizes[area] * 1e12 * copies
            device.perimeters[node] += sizes[perimeter] * 1e6 * copies
    if not found:
        raise InputError(path, 0, "the netlist holds no transistor")
    for device in devices.values():
        if len(device.lengths) > 1:
            raise InputError(path, 0, f"{device.name}: its fingers have different lengths {sorted(device.lengths)} um")
    return devices


def apart(first, second):
    """Relative difference of two figures, against the smaller magnitude, so the order does not matter."""
    if first == second:
        return 0.0
    low = min(abs(first), abs(second))
    return math.inf if low == 0 else abs(first - second) / low


def compare(first, second, tolerance=TOLERANCE):
    """Lines that say how the devices of two extracted netlists differ; none means they match within tolerance."""
    paths = Path(first), Path(second)
    sides = [read(path) for path in paths]
    lines = []
    for key in sorted(set(sides[0]) | set(sides[1])):
        present = [key in side for side in sides]
        if not all(present):
            have, lack = (paths[0], paths[1]) if present[0] else (paths[1], paths[0])
            lines.append(f"{(sides[0].get(key) or sides[1][key]).name}: in {have.name} but not in {lack.name}")
            continue
        figures = [side[key].figures() for side in sides]
        for figure in FIGURES:
            one, other = figures[0][figure], figures[1][figure]
            if apart(one, other) > tolerance + 1e-12:
                lines.append(f"{sides[0][key].name}: {figure} is {one:.6g} in {paths[0].name} and {other:.6g} in {paths[1].name}"
                             f" ({100 * apart(one, other):.3g} % apart, more than {100 * tolerance:g} %)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analogsizer.twins", description="compare the devices of two extracted twin cells")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)
    try:
        lines = compare(args.first, args.second)
    except InputError as error:
        print(f"twins: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(f"twins: {line}")
    if not lines:
        print(f"twins: {Path(args.first).name} and {Path(args.second).name} match within {100 * TOLERANCE:g} %")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
