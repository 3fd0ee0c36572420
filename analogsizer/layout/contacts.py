"""Arrays of contacts and vias, centred in a box on the 5 nm grid."""

import klayout.db as db

from .tech import GRID, RULES, layer, nm


def _places(low, high, size, space):
    count = max(0, (high - low + space) // (size + space))
    if not count:
        return []
    offset = (high - low - count * size - (count - 1) * space) // 2 // GRID * GRID
    return [low + offset + n * (size + space) for n in range(count)]


def cuts(box, size, space, enclosure_x, enclosure_y=None):
    """The cuts that fit in box (nm) with the given enclosures. None fit in a box that is too small."""
    enclosure_y = enclosure_x if enclosure_y is None else enclosure_y
    xs = _places(box.left + enclosure_x, box.right - enclosure_x, size, space)
    ys = _places(box.bottom + enclosure_y, box.top - enclosure_y, size, space)
    return [db.Box(x, y, x + size, y + size) for x in xs for y in ys]


def contacts(cell, box, enclosure_x=RULES["Cnt.c"], enclosure_y=None):
    """Cont in box, as many as fit. Returns how many."""
    found = cuts(box, RULES["Cnt.a"], RULES["Cnt.b"], enclosure_x, enclosure_y)
    shapes = cell.shapes(layer(cell.layout(), "Cont"))
    for cut in found:
        shapes.insert(cut)
    return len(found)


METALS = ("Metal1", "Metal2", "Metal3")
# Cut between each metal and the next: (layer, size, space, end cap of both metals)
VIAS = {
    "Metal1": ("Via1", RULES["V1.a"], RULES["V1.b"], max(RULES["V1.c1"], RULES["Mn.c1"])),
    "Metal2": ("Via2", RULES["V2.a"], RULES["V2.b"], max(RULES["V2.c1"], RULES["M3.c1"])),
}


def via_stack(cell, box, bottom="Metal1", top="Metal2"):
    """Vias from bottom to top metal over box (um), every metal drawn to box. Returns how many cuts the
    lowest via has. The cuts of one level sit right over those of the level below, as the kit's via_stack has them."""
    box = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    if len(levels) < 2:
        raise ValueError(f"a via stack goes up from {bottom} to a higher metal, not to {top}")
    placed = []
    for metal in levels[:-1]:
        name, size, space, enclosure = VIAS[metal]
        found = cuts(box, size, space, enclosure)
        if not found:
            raise ValueError(f"no {name} fits in {box}: a via stack needs {size + 2 * enclosure} nm each way")
        placed.append((name, found))
    layout = cell.layout()
    for metal in levels:
        cell.shapes(layer(layout, metal)).insert(box)
    for name, found in placed:
        for cut in found:
            cell.shapes(layer(layout, name)).insert(cut)
    return len(placed[0][1])
