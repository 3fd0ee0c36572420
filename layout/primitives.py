"""Twin cells: each primitive beside the SG13_dev PCell of the same size, one GDS per cell in build/gds.

Run from the repository root as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/primitives.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from analogsizer.layout import guard_ring, mos  # noqa: E402
from analogsizer.layout.mos import frame  # noqa: E402
from analogsizer.layout.tech import ISOLATION, layer  # noqa: E402

OUT = ROOT / "build" / "gds"
GAP_UM = 5.0  # between the devices of one twin cell
SUBSTRATE_SPACE_UM = 0.5  # isolation n-well to the substrate ring round it

# (kind, model, well, [(w, l, ng)]) in um: small devices, and the first stage's M1, half of M2 and one M3 unit
TWINS = [
    ("pmos", "sg13_lv_pmos", "nwell", [(1, 0.13, 1), (10, 2, 2), (20, 2, 4)]),
    ("nmos", "sg13_lv_nmos", "substrate", [(1, 0.13, 1), (4, 2, 4), (0.25, 2, 1)]),
    ("nmosiso", "sg13_lv_nmos", "isolated", [(2, 2, 1), (1.36, 10, 4), (0.62, 10, 2)]),
]


def ports(kind, count):
    """The twin schematic's ports, in its order."""
    names = []
    for n in range(1, count + 1):
        names += [f"D{n}", f"G{n}", f"S{n}"] + ([f"B{n}"] if kind != "nmos" else []) + ([f"NW{n}"] if kind == "nmosiso" else [])
    return names + (["SUB"] if kind != "pmos" else [])


def label(cell, name, box):
    centre = box.center()
    cell.shapes(layer(cell.layout(), "Metal1.label")).insert(db.DText(name, centre.x, centre.y))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"primitives: the kit's PCell library SG13_dev has no {name}; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def twin(kind, model, well, sizes, own):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(f"twin_{kind}_{'own' if own else 'kit'}")
    x = 0.0
    for n, (w, l, ng) in enumerate(sizes, 1):
        name = f"{kind}{n}"
        device = mos(layout, model, w, l, ng, well=well, name=name) if own else frame(layout, model, w, l, ng, well=well, name=name)
        box = device.cell.dbbox()
        ring = None
        if well == "isolated":
            space = SUBSTRATE_SPACE_UM + 0.3
            ring = guard_ring(layout, device.isolation.enlarged(space, space), "ptap", f"{name}_substrate")
            box = ring.cell.dbbox()
        offset = db.DTrans(x - box.left, 0)
        top.insert(db.DCellInstArray(device.cell.cell_index(), offset))
        if ring:
            top.insert(db.DCellInstArray(ring.cell.cell_index(), offset))
            label(top, "SUB", offset * ring.terminals["ring"][0])
        if not own:
            transistor = pcell(layout, model.split("_")[-1], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
            top.insert(db.DCellInstArray(transistor.cell_index(), offset))
            if well == "isolated":
                outer = device.isolation
                inner = outer.enlarged(-ISOLATION["ring"] / 1000, -ISOLATION["ring"] / 1000)
                isolbox = pcell(layout, "isolbox", {"l": f"{outer.width():.3f}u", "w": f"{outer.height():.3f}u", "cont_ring": "O"})
                top.insert(db.DCellInstArray(isolbox.cell_index(), offset * db.DTrans(inner.left, inner.bottom)))
        for terminal, boxes in device.terminals.items():
            port = "SUB" if terminal == "B" and kind == "nmos" else f"{terminal}{n}"
            if port == "SUB" and n > 1:
                continue
            label(top, port, offset * boxes[0])
        x += box.width() + GAP_UM
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{top.name}.gds"
    layout.write(str(path))
    print(f"primitives: wrote {path.relative_to(ROOT)}")


for kind, model, well, sizes in TWINS:
    for own in (True, False):
        twin(kind, model, well, sizes, own)
