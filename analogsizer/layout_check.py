"""Our own layout check: matched pairs with dummies and a common centroid, and the guard rings of each group.

Devices are found by their cell names (M1A_1, M3B_4). Dummies, centroids and rings are judged on the drawn
geometry, never on a cell name or the dummy text marker."""

import dataclasses
import math
import re
from pathlib import Path

import klayout.db as db

from .errors import InputError
from .layout.tech import DBU_UM, layer

DEVICE = re.compile(r"^(M\d+)([AB])_(\d+)$")
LIMIT_NM = 10  # A and B centroids of one pair
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclasses.dataclass(frozen=True)
class Block:
    pairs: tuple  # prefixes of the matched pairs, each device with a dummy at both ends
    rings: dict  # guard ring: prefixes of the devices inside it


BLOCKS = {
    "ota_bulk_stage1": Block(("M1", "M2", "M3"), {"input pair": ("M1",), "nMOS group": ("M2", "M3")}),
}


@dataclasses.dataclass
class Device:
    name: str
    pair: str  # M1, M2, ...
    side: str  # A or B
    box: db.Box  # nm, in the top cell
    moments: tuple  # (area, x moment, y moment) of the real channels in the top cell, nm
    faults: list  # what is wrong with its fingers, as "has no dummy at the left end"


# reading

def read(path):
    """The layout in a GDS file. A file that is missing, is not GDS or can't be read raises InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, 0, "no such GDS file")
    with path.open("rb") as handle:
        if handle.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(path, 0, "not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise InputError(path, 0, f"not a readable GDS file ({reason})") from None
    if not layout.top_cells():
        raise InputError(path, 0, "the GDS holds no cell")
    return layout


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


# devices

def islands(cell):
    """Channels (GatPoly over Activ) of each Activ island that has any, islands sorted along x."""
    activ = region(cell, "Activ")
    channels = region(cell, "GatPoly") & activ
    found = []
    for island in activ.each():
        held = channels.interacting(db.Region(island))
        if not held.is_empty():
            centre = island.bbox().center()
            found.append(((centre.x, centre.y), held))
    return [held for _, held in sorted(found, key=lambda item: item[0])]


def judge(cell):
    """(real channels, faults) of one device cell, in the cell's own coordinates, where fingers run along y.

    The end islands hold the dummies when each has exactly one channel of the device's gate length and at
    least one island with channels lies between them."""
    found = islands(cell)
    if not found:
        return db.Region(), ["has no channel"]
    lengths = {polygon.bbox().width() for held in found[1:-1] for polygon in held.each()}
    if len(lengths) > 1:
        return sum(found, db.Region()), [f"has fingers of {len(lengths)} lengths, so its dummies can't be told apart"]

    dummies = {}
    for end, index in (("left", 0), ("right", len(found) - 1)):
        held = found[index]
        if lengths and held.count() == 1 and next(held.each()).bbox().width() in lengths:
            dummies[end] = index
    real = sum((held for index, held in enumerate(found) if index not in dummies.values()), db.Region())
    missing = [end for end in ("left", "right") if end not in dummies]
    if len(missing) == 2:
        return real, ["has no dummy at either end"]
    return real, [f"has no dummy at the {end} end" for end in missing]


def moments(channels):
    """(area, x moment, y moment) of a region in nm, the moments taken about the origin."""
    area = x = y = 0.0
    for polygon in channels.each():
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for index, points in enumerate(contours):
            signed = x_sum = y_sum = 0.0
            for start, end in zip(points, points[1:] + points[:1]):
                cross = start.x * end.y - end.x * start.y
                signed += cross
                x_sum += (start.x + end.x) * cross
                y_sum += (start.y + end.y) * cross
            # Hull and holes come in either orientation, so the sign is taken from each contour's own area.
            sign = (1 if signed > 0 else -1) * (1 if index == 0 else -1)
            area += sign * signed / 2
            x += sign * x_sum / 6
            y += sign * y_sum / 6
    return area, x, y


def devices(top):
    """The device instances of a top cell, with their real channels moved into the top cell."""
    judged = {}
    found = []
    for instance in top.each_inst():
        match = DEVICE.match(instance.cell.name)
        if not match:
            continue
        if instance.cell_index not in judged:
            judged[instance.cell_index] = judge(instance.cell)
        real, faults = judged[instance.cell_index]
        for trans in instance.cell_inst.each_cplx_trans():
            found.append(Device(instance.cell.name, match[1], match[2], instance.cell.bbox().transformed(trans),
                                moments(real.transformed(trans)), faults))
    return sorted(found, key=order)


def order(device):
    match = DEVICE.match(device.name)
    return int(match[1][1:]), match[2], int(match[3]), device.box.left, device.box.bottom


def offset(members):
    """Distance in nm between the centroids of the A and the B channels, or None if a side has no channel."""
    centres = []
    for side in "AB":
        area = x = y = 0.0
        for device in members:
            if device.side == side:
                area, x, y = area + device.moments[0], x + device.moments[1], y + device.moments[2]
        if area <= 0:
            return None
        centres.append((x / area, y / area))
    return math.dist(*centres)


def centroid_offsets(top):
    """{pair: distance in nm between its A and B centroids} for every pair with channels on both sides."""
    pairs = {}
    for device in devices(top):
        pairs.setdefault(device.pair, []).append(device)
    found = {pair: offset(members) for pair, members in pairs.items()}
    return {pair: distance for pair, distance in found.items() if distance is not None}


# guard rings

def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]


def encloses(polygon, boxes, others=()):
    """True when one hole of polygon holds every box and touches none of others."""
    for hole in holes(polygon):
        holds = all((db.Region(box) - hole).is_empty() for box in boxes)
        if holds and all((db.Region(box) & hole).is_empty() for box in others):
            return True
    return False


def taps(top):
    """ptap (Activ in pSD outside NWell) and ntap (Activ in NWell outside pSD) of the flattened cell."""
    activ, implant, well = region(top, "Activ"), region(top, "pSD"), region(top, "NWell")
    return [(activ & implant) - well, (activ & well) - implant]


def ringed(tap_regions, metal, boxes, others):
    """True when a closed tap loop, covered by a closed Metal1 loop, holds every box in its hole and none of others.

    A device's own body ring and isolation ring sit inside its box, so they never hold it."""
    for tap in tap_regions:
        for loop in tap.each():
            if encloses(loop, boxes, others) and any(encloses(cover, boxes, others) for cover in (db.Region(loop) & metal).each()):
                return True
    return False


# the check

def um(box):
    def number(value):
        return f"{value * DBU_UM:.3f}".rstrip("0").rstrip(".")
    return f"({number(box.left)}, {number(box.bottom)}; {number(box.right)}, {number(box.top)})"


def span(members):
    """Names and box of a group of devices, as "M1A_1 ... M1B_2, box (x0, y0; x1, y1) um"."""
    box = db.Box()
    for device in members:
        box += device.box
    names = members[0].name if len(members) == 1 else f"{members[0].name} ... {members[-1].name}"
    return f"{names}, box {um(box)} um"


def check_cell(top, blocks=BLOCKS):
    """(failures, the line that reports a pass) of one top cell against its entry in blocks."""
    name = top.name
    found = devices(top)
    block = blocks.get(name)
    if block is None:
        if not found:
            return [], f"{name}: no device pairs, nothing to check"
        return [f"{name}: no entry says which rings it needs ({span(found)})"], None

    pairs = {}
    for device in found:
        pairs.setdefault(device.pair, []).append(device)
    failures = [f"{name}: pair {pair} is not in its entry ({span(members)})" for pair, members in pairs.items() if pair not in block.pairs]

    for pair in block.pairs:
        members = pairs.get(pair)
        if not members:
            failures.append(f"{name}: pair {pair} is missing (cell box {um(top.bbox())} um)")
            continue
        for side in "AB":
            if not any(device.side == side for device in members):
                failures.append(f"{name}: pair {pair} has no {side} device ({span(members)})")
        for device in members:
            failures += [f"{name}: {device.name} of pair {pair} {fault} (box {um(device.box)} um)" for fault in device.faults]
        distance = offset(members)
        # Rounded to 1 pm first, because float sums of exact nm moments can land a hair above an exact limit.
        if distance is not None and round(distance, 3) > LIMIT_NM:
            failures.append(f"{name}: {pair} centroids of A and B are {distance:.1f} nm apart, more than {LIMIT_NM} nm ({span(members)})")

    tap_regions, metal = taps(top), region(top, "Metal1")
    for ring, prefixes in block.rings.items():
        members = [device for device in found if device.pair in prefixes]
        # Each group has a ring of its own, so a ring that also holds another group's devices does not count.
        others = [device.box for device in found if device.pair not in prefixes and any(device.pair in group for group in block.rings.values())]
        if members and not ringed(tap_regions, metal, [device.box for device in members], others):
            failures.append(f"{name}: no closed guard ring round the {ring} ({span(members)})")

    return failures, f"{name}: pairs {', '.join(block.pairs)} and the guard rings round the {' and the '.join(block.rings)} pass"


def report(paths, blocks=BLOCKS):
    """Check every top cell of every GDS and print one line for each failure or pass. Returns 1 on any failure.

    Every file is read before anything is checked, so bad input raises InputError with nothing printed."""
    layouts = [read(path) for path in paths]
    failed = False
    for layout in layouts:
        for top in sorted(layout.top_cells(), key=lambda cell: cell.name):
            failures, passed = check_cell(top, blocks)
            for line in failures or [passed]:
                print(line)
            failed = failed or bool(failures)
    return 1 if failed else 0
