"""Tap rings: a ptap ring on the substrate or an ntap ring in its own n-well."""

import dataclasses

import klayout.db as db

from ..errors import InputError
from .contacts import contacts
from .tech import RULES, caller, layer, nm, um_box

WIDTH = 300  # Activ and Metal1 width of a tap ring: one contact with the kit's enclosure
KINDS = ("ptap", "ntap")


@dataclasses.dataclass
class GuardRing:
    cell: db.Cell
    kind: str
    inner: db.DBox  # inner edge of the ring's Activ, um
    terminals: dict  # {"ring": [bottom, top, left, right Metal1 boxes in um]}


def sides(inner, width):
    """The four sides of a ring (nm) round inner: bottom and top full length, left and right between them."""
    outer = inner.enlarged(width, width)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def draw_ring(cell, inner, kind, width=WIDTH):
    """Draw a contacted tap ring (nm) into cell. Returns its Metal1 sides."""
    layout = cell.layout()
    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    for name in ("Activ", "Metal1"):
        cell.shapes(layer(layout, name)).insert(ring)
    found = sides(inner, width)
    # The side columns keep one contact space clear of the rows' end contacts.
    corner = RULES["Cnt.b"] - RULES["Cnt.c"]
    for side in found[:2]:
        contacts(cell, side)
    for side in found[2:]:
        contacts(cell, side, RULES["Cnt.c"], corner)
    if kind == "ptap":
        cell.shapes(layer(layout, "pSD")).insert(ring.sized(RULES["pSD.c1"]))
    else:
        cell.shapes(layer(layout, "NWell")).insert(ring.sized(RULES["NW.e"]))
    return found


def guard_ring(layout, box, kind="ptap", name=None, width=0.3):
    """A tap ring whose Activ starts at box (um), in a cell of its own with the layout's origin.

    The caller keeps box clear of what it encloses. A ptap ring carries pSD 0.03 um past its Activ (pSD.c1),
    an ntap ring an n-well 0.24 um past it on both sides (NW.e)."""
    if kind not in KINDS:
        raise InputError(*caller(), f"a guard ring is one of {', '.join(KINDS)}, not {kind!r}")
    try:
        inner = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
        ring_width = nm(width)
    except ValueError as error:
        raise InputError(*caller(), f"guard ring: {error}") from None
    if ring_width < WIDTH or inner.width() <= 0 or inner.height() <= 0:
        raise InputError(*caller(), f"a guard ring needs a box with an inside and a width of at least {WIDTH / 1000:g} um")
    cell = layout.create_cell(name or f"guard_{kind}_{inner.width()}x{inner.height()}")
    metal = draw_ring(cell, inner, kind, ring_width)
    return GuardRing(cell, kind, um_box(inner), {"ring": [um_box(side) for side in metal]})
