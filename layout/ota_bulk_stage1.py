#!/usr/bin/env python3
"""Layout of the OTA's first stage (ota_bulk_stage1) on analogsizer's primitives, written to one GDS."""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from analogsizer.errors import InputError  # noqa: E402
from analogsizer.files import replacing  # noqa: E402
from analogsizer.layout import guard_ring, mos, via_stack  # noqa: E402
from analogsizer.layout.tech import DBU_UM, GRID, ISOLATION, RULES, layer, um_box  # noqa: E402
from analogsizer.stage1 import stage_sizes  # noqa: E402

CELL = "ota_bulk_stage1"

# prefix: (model, units a side)

# nMOS group, bottom row first: M3 unit, M2 half, M3 unit. M3 takes its units in this order, and the places
# left over hold dummy units.
LOAD_ROWS = [("M3A", "M2A", "M3B"), ("M3B", "M2B", "M3A"), ("M3B", "M2B", "M3A"), ("M3A", "M2A", "M3B")]
INPUT_ROW = ("M1A", "M1B", "M1B", "M1A")

# (drain, gate, bulk) nets; every source is on VSS or VDD
NETS = {
    "M1A": ("V1P", "VBP", "VINP"), "M1B": ("V1N", "VBP", "VINN"),
    "M2A": ("V1P", "V1P", "V1P"), "M2B": ("V1N", "V1N", "V1N"),
    "M3A": ("V1P", "V1N", "V1N"), "M3B": ("V1N", "V1P", "V1P"),
}

# Lengths in nm
WIRE = 300  # Metal2 stubs and spines, Metal3 tracks: one cut with its end caps
STUB = 600  # least Metal2 stub, which keeps it over M2.d
SPACE = 240  # between Metal3 tracks, a little over M3.b
WELL_GAP = RULES["NBL.c"] - 2 * ISOLATION["buried_inset"]  # between the isolation rings of two wells
NWELL_GAP = RULES["NW.b1"]
RING_CLEARANCE = 500  # from a well to the Activ of the guard ring round it, as in the twin cells
RING_GAP = 1000  # between the two guard rings
TAP_OFFSET = 1000  # an NW stub sits this far in from its ring's left end, a B stub in an isolated well twice as far
STRAPS = (-10_000, 10_000)  # x of the Metal2 straps joining the two guard rings

PORTS = ("VDD", "VSS", "VBP", "VINP", "VINN", "V1P", "V1N")


# sizes

# placement

@dataclasses.dataclass
class Placed:
    name: str
    kind: str  # M1A, M2B, ...
    device: object
    offset: db.Vector
    dummy: bool = False

    def terminal(self, key, index=0):
        return self.device.terminals[key][index].to_itype(DBU_UM).moved(self.offset)

    @property
    def bbox(self):
        return self.device.cell.bbox().moved(self.offset)


def place(top, device, kind, name, x, y):
    placed = Placed(name, kind, device, db.Vector(x, y), not device.channels)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(placed.offset)))
    return placed


def centre_on(low, high):
    """Origin shift that puts [low, high] round zero, on the grid."""
    return -((low + high) // 2) // GRID * GRID


def draw_loads(layout, top, stage):
    m2, m3 = stage["M2"], stage["M3"]
    counts, placed = {}, []

    def device(kind):
        counts[kind] = counts.get(kind, 0) + 1
        name = f"{kind}_{counts[kind]}"
        if kind.startswith("M2"):
            return name, mos(layout, m2.model, m2.w / 2, m2.l, m2.ng // 2, well="isolated", name=name)
        if counts[kind] > m3.units:
            return f"{name}_dummy", mos(layout, m3.model, m3.w, m3.l, m3.ng, well="isolated", name=f"{name}_dummy", tied=True)
        return name, mos(layout, m3.model, m3.w, m3.l, m3.ng, well="isolated", name=name)

    for row, kinds in enumerate(LOAD_ROWS):
        cells = [(kind, *device(kind)) for kind in kinds]
        boxes = [found.cell.bbox() for _, _, found in cells]
        if not row:
            middle = boxes[1]
            pitch = max(box.top for box in boxes) - min(box.bottom for box in boxes) + WELL_GAP
            x_middle = centre_on(middle.left, middle.right)
            x_left = x_middle + middle.left - WELL_GAP - boxes[0].right
            x_right = x_middle + middle.right + WELL_GAP - boxes[2].left
        for (kind, name, found), x in zip(cells, (x_left, x_middle, x_right)):
            placed.append(place(top, found, kind, name, x, row * pitch))
    return placed, pitch


def draw_inputs(layout, top, stage, bottom):
    m1 = stage["M1"]
    counts, placed = {}, []
    for index, kind in enumerate(INPUT_ROW):
        counts[kind] = counts.get(kind, 0) + 1
        name = f"{kind}_{counts[kind]}"
        found = mos(layout, m1.model, m1.w / 2, m1.l, m1.ng // 2, well="nwell", name=name)
        box = found.cell.bbox()
        if not index:
            pitch = box.width() + NWELL_GAP
            start = centre_on(0, len(INPUT_ROW) * box.width() + (len(INPUT_ROW) - 1) * NWELL_GAP) - box.left
        placed.append(place(top, found, kind, name, start + index * pitch, bottom - box.bottom))
    return placed


def ring_round(layout, top, placed, name):
    """A ptap ring at VSS round placed. Returns its bottom, top, left and right Metal1 sides."""
    box = placed[0].bbox
    for other in placed[1:]:
        box += other.bbox
    # Both rings are ptap at VSS, because every well inside sits on a signal or on VDD and the substrate
    # between and round them needs its tie to VSS.
    ring = guard_ring(layout, um_box(box.enlarged(RING_CLEARANCE, RING_CLEARANCE)), "ptap", name)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    return [side.to_itype(DBU_UM) for side in ring.terminals["ring"]]


# wiring

class Wiring:
    """Metal2 stubs from the primitives' Metal1 up to Metal3 tracks, which Metal2 spines join."""

    def __init__(self, top):
        self.top = top
        self.tracks = {}  # (region, net): [y, x points]

    def shape(self, name, box):
        self.top.shapes(layer(self.top.layout(), name)).insert(box)

    def track(self, region, net, y, x):
        self.tracks.setdefault((region, net), [y, []])[1].append(x)

    def drop(self, pad, region, net, y):
        """Via1 on pad (Metal1 of a primitive), a Metal2 stub to the track at y and a Via2 onto it."""
        landing = db.Box(pad.left, y, pad.right, y + WIRE)
        stub = pad + landing
        if stub.height() < STUB:
            stub = stub.enlarged(0, (STUB - stub.height() + GRID) // (2 * GRID) * GRID)
        self.shape("Metal2", stub)
        if landing == pad:
            via_stack(self.top, um_box(pad), "Metal1", "Metal3")
        else:
            via_stack(self.top, um_box(pad))
            via_stack(self.top, um_box(landing), "Metal2", "Metal3")
        self.track(region, net, y, pad.center().x)

    def draw_tracks(self):
        boxes = {}
        for (region, net), (y, points) in self.tracks.items():
            box = db.Box(min(points) - WIRE // 2, y, max(points) + WIRE // 2, y + WIRE)
            self.shape("Metal3", box)
            boxes[region, net] = box
        return boxes

    def spine(self, x, ends, net, regions):
        """A vertical Metal2 line at x over ends (y0, y1), with a Via2 onto the net's track of each region."""
        self.shape("Metal2", db.Box(x, ends[0], x + WIRE, ends[1]))
        for region in regions:
            # A row of dummy units has no track for the node, and a lone via landing would be under M3.d.
            if (region, net) not in self.tracks:
                continue
            y = self.tracks[region, net][0]
            via_stack(self.top, um_box(db.Box(x, y, x + WIRE, y + WIRE)), "Metal2", "Metal3")
            self.track(region, net, y, x + WIRE // 2)


def pad_at(bar, x):
    """A Via1 pad on a horizontal Metal1 bar, starting at x. The isolation ring's 280 nm Metal1 grows by 20 nm
    inward under it."""
    return db.Box(x, bar.bottom, x + WIRE, bar.bottom + WIRE)


def centred_pad(bar):
    middle = (bar.left + bar.right) // 2 // GRID * GRID
    return pad_at(bar, middle - WIRE // 2)


def middle_track(low, high):
    """Bottom of a track centred between two y."""
    return ((low + high - WIRE) // 2) // GRID * GRID


def load_tracks(row, swapped):
    """Track bottoms over one row of the nMOS group. VSS runs over the source bars and VDD over the bottom
    sides of the n-well rings. V1P and V1N take the clear bands between the body and n-well rings, below and
    above, and change places in the rows where A and B do."""
    first = next(placed for placed in row if not placed.dummy)
    low = middle_track(first.terminal("NW", 0).bottom + WIRE, first.terminal("B", 0).bottom)
    high = middle_track(max(placed.terminal("B", 1).top for placed in row), min(placed.terminal("NW", 1).bottom for placed in row))
    signals = ("V1N", "V1P") if swapped else ("V1P", "V1N")
    return {"VSS": first.terminal("S").bottom, "VDD": first.terminal("NW", 0).bottom, signals[0]: low, signals[1]: high}


def input_tracks(placed):
    """Track bottoms over the input row: each bias net over its own bar or ring side, V1P and V1N in thirds
    of the space between the source and drain bars. VDD and VINN step off their bars to keep the Metal3
    space to the ring sides beside them."""
    source, drain = placed.terminal("S"), placed.terminal("D")
    third = (drain.bottom - source.top) // 3
    step = SPACE - RULES["M1.b"]
    return {"VDD": source.bottom + step, "VBP": placed.terminal("G").bottom, "VINP": placed.terminal("B", 0).bottom,
            "VINN": placed.terminal("B", 1).bottom + step, "V1P": middle_track(source.top, source.top + 2 * third),
            "V1N": middle_track(source.top + third, drain.bottom)}


def wire_device(wiring, placed, region, tracks, source):
    drain, gate, bulk = NETS[placed.kind]
    if placed.dummy:
        # A dummy unit has only its rings to wire: the p-well on VSS, the n-well on VDD
        bulk = "VSS"
    else:
        bar = placed.terminal("S")
        wiring.drop(pad_at(bar, bar.left), region, source, tracks[source])
        wiring.drop(centred_pad(placed.terminal("D")), region, drain, tracks[drain])
        # One finger puts the gate bar's right end beside the drain pad, so its gate pad goes in the middle
        bar = placed.terminal("G")
        pad = centred_pad(bar) if placed.device.ng == 1 else pad_at(bar, bar.right - WIRE)
        wiring.drop(pad, region, gate, tracks[gate])
    if "NW" in placed.device.terminals:
        well, ring = placed.terminal("NW", 0), placed.terminal("B", 0)
        wiring.drop(pad_at(well, well.left + TAP_OFFSET), region, "VDD", tracks["VDD"])
        wiring.drop(pad_at(ring, ring.left + 2 * TAP_OFFSET), region, bulk, tracks[bulk])
    else:
        # M1A's well is tapped on its ring's bottom side under VINP, M1B's on the top side under VINN
        ring = placed.terminal("B", 0 if placed.kind.endswith("A") else 1)
        wiring.drop(pad_at(ring, ring.left + TAP_OFFSET), region, bulk, tracks[bulk])


def label(top, net, box):
    centre = box.center()
    top.shapes(layer(top.layout(), "Metal3.label")).insert(db.Text(net, centre.x, centre.y))


def build(stage):
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(CELL)
    wiring = Wiring(top)

    # nMOS group in its guard ring
    loads, pitch = draw_loads(layout, top, stage)
    load_ring = ring_round(layout, top, loads, "guard_loads")
    load_track = {}
    for row, kinds in enumerate(LOAD_ROWS):
        members = [placed for placed in loads if placed.offset.y == row * pitch]
        load_track[row] = load_tracks(members, swapped=kinds[1].endswith("B"))
        for placed in members:
            wire_device(wiring, placed, ("load", row), load_track[row], "VSS")
        y = load_track[row]["VSS"]
        for side in load_ring[2:]:
            wiring.drop(db.Box(side.left, y, side.right, y + WIRE), ("load", row), "VSS", y)

    # Input pair in its guard ring, above
    inputs = draw_inputs(layout, top, stage, load_ring[1].top + RING_GAP + WIRE + RING_CLEARANCE)
    input_ring = ring_round(layout, top, inputs, "guard_input_pair")
    input_track = input_tracks(inputs[0])
    for placed in inputs:
        wire_device(wiring, placed, "input", input_track, "VDD")

    # Guard rings joined on Metal2
    for x in STRAPS:
        low, high = pad_at(load_ring[1], x), pad_at(input_ring[0], x)
        via_stack(top, um_box(low))
        via_stack(top, um_box(high))
        wiring.shape("Metal2", low + high)

    # Spines in the gaps beside the M2 column: V1P on the left, V1N on the right, VDD on both
    middle = next(placed for placed in loads if placed.kind.startswith("M2")).bbox
    regions = [("load", row) for row in range(len(LOAD_ROWS))] + ["input"]
    left, right = middle.left - WELL_GAP // 2, middle.right + WELL_GAP // 2
    for net, x in (("V1P", left + WIRE), ("VDD", left - 2 * WIRE), ("V1N", right - 2 * WIRE), ("VDD", right + WIRE)):
        ends = (min(tracks[net] for tracks in load_track.values()), input_track[net] + WIRE)
        wiring.spine(x, ends, net, regions)

    tracks = wiring.draw_tracks()
    for net in PORTS:
        label(top, net, tracks[("load", 0) if net == "VSS" else "input", net])
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", required=True, help="blocks/ota_bulk.sizes.yaml")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout = build(stage_sizes(args.sizes))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    with replacing(args.out) as temporary:
        layout.write(str(temporary))
    print(f"{CELL}: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
