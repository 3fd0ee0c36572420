"""SG13G2 layers and the design rules that the primitives draw to, in nm."""

import inspect
from pathlib import Path

import klayout.db as db

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "TEXT": (63, 0),
}

# Rule name: value in nm, as in the kit's layout rules (SG13G2_os_layout_rules, chapter 5)
RULES = {
    "NW.a": 620,  # NWell width
    "NW.b1": 1800,  # PWell width between NWell regions of different nets
    "NW.c": 310,  # NWell enclosure of P+Activ
    "NW.d": 310,  # NWell space to external N+Activ
    "NW.e": 240,  # NWell enclosure of an NWell tie in N+Activ
    "NW.f": 240,  # NWell space to a substrate tie in P+Activ
    "NBL.a": 1000,  # nBuLay width
    "NBL.c": 3200,  # PWell width between nBuLay regions of different nets
    "NBL.f": 500,  # nBuLay space to unrelated P+Activ
    "Act.a": 150,  # Activ width
    "Act.b": 210,  # Activ space
    "Act.c": 230,  # Activ source/drain extension
    "Gat.a": 130,  # GatPoly width
    "Gat.b": 180,  # GatPoly space
    "Gat.c": 180,  # GatPoly end cap over Activ
    "Gat.d": 70,  # GatPoly space to Activ
    "pSD.a": 310,  # pSD width
    "pSD.c": 180,  # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 180,  # pSD space to unrelated N+Activ in PWell
    "pSD.i": 300,  # pSD enclosure of a PFET gate
    "pSD.j": 300,  # pSD space to an NFET gate
    "Cnt.a": 160,  # Cont size
    "Cnt.b": 180,  # Cont space
    "Cnt.c": 70,  # Activ enclosure of Cont
    "Cnt.d": 70,  # GatPoly enclosure of Cont
    "Cnt.e": 140,  # Cont on GatPoly space to Activ
    "Cnt.f": 110,  # Cont on Activ space to GatPoly
    "M1.a": 160,  # Metal1 width
    "M1.b": 180,  # Metal1 space
    "M1.c1": 50,  # Metal1 end cap over Cont
    "M1.d": 90_000,  # Metal1 area in nm2
    "V1.a": 190,  # Via1 size
    "V1.b": 220,  # Via1 space
    "V1.c1": 50,  # Metal1 end cap over Via1
    "Mn.a": 200,  # Metal2 width
    "Mn.b": 210,  # Metal2 space
    "Mn.c1": 50,  # Metal2 end cap over Via1
    "V2.a": 190,  # Via2 size
    "V2.b": 220,  # Via2 space
    "V2.c1": 50,  # Metal2 end cap over Via2
    "M3.c1": 50,  # Metal3 end cap over Via2
    "nmosi.b": 1240,  # nBuLay enclosure of Activ in an isolated p-well
    "nmosi.c": 390,  # NWell space to Activ in an isolated p-well
    "LU.a": 20_000,  # P+Activ in NWell to an NWell tie
    "LU.b": 20_000,  # N+Activ in PWell to a substrate tie
}

# The kit's isolbox PCell (isolbox_code.py) with wellwidth 1.05u and a contact ring
ISOLATION = {
    "ring": 1050,  # NWell ring width
    "buried_inset": 400,  # nBuLay edge inside the ring's outer edge
    "active_inset": 240,  # N+Activ inside both edges of the ring (NW.e)
    "metal_centre": 540,  # Metal1 centre line outside the ring's inner edge
    "metal_width": 280,
    "minimum": 3000,  # least outer size
}
# The kit's isolbox junction at zero bias, fF per um2 of p-well and per um of its edge. The model's edge term
# leaves out 3 um (in nm here) of each well's perimeter.
ISOLBOX_JUNCTION = {"area_ff": 0.9672, "edge_ff": 0.436, "edge_short": 3000}


def isolbox_ff(width, height, wells=1):
    """fF of the p-well to nBuLay junction of wells isolated wells whose n-well ring is width by height nm outside,
    at zero bias"""
    ring = ISOLATION["ring"]
    area = (width - 2 * ring) * (height - 2 * ring)
    edge = 2 * (width + height) - 8 * ring - ISOLBOX_JUNCTION["edge_short"] * wells
    return ISOLBOX_JUNCTION["area_ff"] * area / 1e6 + ISOLBOX_JUNCTION["edge_ff"] * edge / 1e3


def nm(value_um):
    """um to nm, which must lie on the kit's 5 nm grid."""
    value = round(value_um / DBU_UM)
    if abs(value - value_um / DBU_UM) > 1e-6 or value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


def snap(value, grid=GRID):
    """Round nm up to the grid."""
    return -(-value // grid) * grid


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um_box(box):
    return db.DBox(box.left * DBU_UM, box.bottom * DBU_UM, box.right * DBU_UM, box.top * DBU_UM)


def caller():
    """(file, line) of the first caller outside this package, for InputError."""
    here = Path(__file__).resolve().parent
    for frame in inspect.stack()[1:]:
        if Path(frame.filename).resolve().parent != here:
            return frame.filename, frame.lineno
    return __file__, 0
