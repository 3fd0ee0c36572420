#!/usr/bin/env python3
"""The p-well to nBuLay capacitance of every isolated well in a GDS, summed by the nets of its p-well and its ring."""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from analogsizer.errors import InputError  # noqa: E402
from analogsizer.layout.tech import ISOLATION, isolbox_ff, layer  # noqa: E402
from analogsizer.layout_check import read  # noqa: E402

RING_NM = ISOLATION["ring"]  # the isolbox model's fixed ring width

CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELS = {"Metal1": "Metal1.label", "Metal2": "Metal2.label", "Metal3": "Metal3.label"}


@dataclasses.dataclass
class Well:
    centre: tuple  # um
    w: int  # outer size of the n-well ring, nm
    l: int
    net: str  # of the p-well
    ring: str  # of the n-well ring and the nBuLay

    @property
    def area(self):
        """aw of the kit's model, nm2"""
        return (self.w - 2 * RING_NM) * (self.l - 2 * RING_NM)

    @property
    def perimeter(self):
        """pw of the kit's model, nm"""
        return 2 * (self.w + self.l) - 8 * RING_NM


@dataclasses.dataclass
class Group:
    net: str
    ring: str
    wells: int
    area_um2: float
    perimeter_um: float
    cap_ff: float


def trace(layout, top):
    """Nets of the diffusion (Activ off the gates) up to Metal3, named by the metal labels, and the diffusion
    of each net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layer(layout, "Activ"), "Activ")
    poly = l2n.make_layer(layer(layout, "GatPoly"), "GatPoly")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    metals = [l2n.make_layer(layer(layout, name), name) for name in CONDUCTORS]

    l2n.connect(diffusion)
    l2n.connect(diffusion, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(metals[-1])
    for metal, label in LABELS.items():
        texts = l2n.make_text_layer(layer(layout, label), label)
        l2n.connect(metals[CONDUCTORS.index(metal)], texts)
    l2n.extract_netlist()

    found = []
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        shapes = l2n.shapes_of_net(net, diffusion, True)
        if not shapes.is_empty():
            found.append((net.name or None, shapes))
    return found


def net_of(fault, what, taps, nets):
    """The one labelled net of taps. fault(message) raises for the well in hand."""
    names = {name for name, shapes in nets if not (shapes & taps).is_empty()}
    if not names:
        fault(f"its {what} has no contacted tap")
    if None in names:
        fault(f"a tap of its {what} reaches no labelled net")
    if len(names) > 1:
        fault(f"the taps of its {what} are on {' and '.join(sorted(names))}")
    name = names.pop()
    # KLayout joins the labels of a shorted net with commas
    if "," in name:
        fault(f"its {what} is on one net labelled {' and '.join(sorted(name.split(',')))}")
    return name


def find_wells(path):
    """Every isolated well (nBuLay in an n-well ring) of the GDS at path, with the nets of its p-well and ring.
    Bad input raises InputError naming the file."""
    layout = read(path)
    if len(layout.top_cells()) != 1:
        raise InputError(path, 0, f"the GDS holds {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    # Flat, so that a tap whose net ends inside a device cell is seen as well
    layout.flatten(top.cell_index(), -1, True)

    def region(name):
        return db.Region(top.begin_shapes_rec(layer(layout, name))).merged()

    buried, nwell, psd = region("nBuLay"), region("NWell"), region("pSD")
    if buried.is_empty():
        raise InputError(path, 0, "no isolated wells (no nBuLay)")
    nets = trace(layout, top)
    diffusion = region("Activ") - region("GatPoly")

    wells, rings_seen = [], set()
    for polygon in buried.each():
        centre = polygon.bbox().center()
        centre = (centre.x * layout.dbu, centre.y * layout.dbu)

        def fault(message):
            raise InputError(path, 0, f"isolated well at ({centre[0]:.3f}, {centre[1]:.3f}) um: {message}")

        rings = list(nwell.interacting(db.Region(polygon)).each())
        if len(rings) != 1:
            fault(f"{len(rings)} n-well shapes meet its nBuLay, not one ring")
        ring = rings[0]
        outer = ring.bbox()
        if ring.holes() != 1 or ring.num_points_hull() != 4 or not polygon.bbox().inside(outer):
            fault("its n-well is not a rectangular ring round the nBuLay")
        if outer in rings_seen:
            fault("its n-well ring holds more than one nBuLay")
        rings_seen.add(outer)

        inside = db.Region(outer) - db.Region(ring)
        net = net_of(fault, "p-well", diffusion & psd & inside, nets)
        ring_net = net_of(fault, "ring", (diffusion - psd) & db.Region(ring), nets)
        wells.append(Well(centre, outer.width(), outer.height(), net, ring_net))
    return wells


def groups(wells):
    """The wells summed by p-well and ring net, sorted by net."""
    found = {}
    for well in wells:
        found.setdefault((well.net, well.ring), []).append(well)
    result = []
    for (net, ring), members in sorted(found.items()):
        area = sum(well.area for well in members)
        perimeter = sum(well.perimeter for well in members)
        capacitance = sum(isolbox_ff(well.w, well.l) for well in members)
        result.append(Group(net, ring, len(members), area / 1e6, perimeter / 1e3, capacitance))
    return result


def table(path, found):
    count = sum(group.wells for group in found)
    lines = [f"{path}: {count} isolated wells, p-well to nBuLay capacitance at zero bias",
             f"{'p-well':<8} {'ring':<8} {'wells':>5} {'area_um2':>14} {'perimeter_um':>13} {'cap_ff':>9}"]
    for group in found:
        lines.append(f"{group.net:<8} {group.ring:<8} {group.wells:>5} {group.area_um2:>14.6f} "
                     f"{group.perimeter_um:>13.3f} {group.cap_ff:>9.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/ota_bulk_stage1.gds", help="GDS of the drawn cell")
    args = parser.parse_args(argv)
    try:
        found = groups(find_wells(args.gds))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(args.gds, found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
