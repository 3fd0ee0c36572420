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


def via_stack(cell, box):
    """Metal1 to Metal2 over box (um), both metals drawn to box. Returns how many Via1."""
    box = db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))
    enclosure = max(RULES["V1.c1"], RULES["Mn.c1"])
    found = cuts(box, RULES["V1.a"], RULES["V1.b"], enclosure)
    if not found:
        raise ValueError(f"no Via1 fits in {box}: a via stack needs {RULES['V1.a'] + 2 * enclosure} nm each way")
    layout = cell.layout()
    for name in ("Metal1", "Metal2"):
        cell.shapes(layer(layout, name)).insert(box)
    for cut in found:
        cell.shapes(layer(layout, "Via1")).insert(cut)
    return len(found)
