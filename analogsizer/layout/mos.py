"""The MOS primitive: fingers, dummies, straps and body tie of one sg13_lv device, drawn without the kit's PCells."""

import dataclasses
import functools

import klayout.db as db

from ..errors import InputError
from ..sizes import check_device
from .contacts import contacts
from .guard_ring import WIDTH as TAP_WIDTH
from .guard_ring import draw_ring, sides
from .tech import DBU_UM, ISOLATION, RULES, caller, layer, nm, um_box

WELLS = {"sg13_lv_pmos": ("nwell",), "sg13_lv_nmos": ("substrate", "isolated")}
GATES = ("top", "bottom", "both")
BAR = 300  # strap height, which takes a Via1 with its end caps
PAD = 2 * RULES["Cnt.c"] + RULES["Cnt.a"]  # narrower fingers get the PCell's square pads under their contacts
RING_SPACE = RULES["Act.b"]  # device Activ to its tap ring, which also meets pSD.c + pSD.d1 and pSD.d + pSD.c1


@dataclasses.dataclass
class Mos:
    """One drawn device. Boxes are in um in the cell's coordinates, whose origin is the lower left corner of the
    first real finger's source/drain Activ."""

    cell: db.Cell
    model: str
    w: float
    l: float
    ng: int
    dummies: int
    well: str
    gates: str
    terminals: dict  # S, D, G, B and for an isolated well NW: [Metal1 boxes]
    channels: list  # gate over channel of each real finger
    dummy_channels: list
    isolation: db.DBox = None  # outer edge of the n-well ring of an isolated well


class _Plan:
    """Coordinates in nm. Fingers run along y, and the S/D contact columns alternate S, D, S, ..."""

    def __init__(self, model, w, l, ng, dummies, well, gates):
        self.model, self.ng, self.dummies, self.well, self.gates = model, ng, dummies, well, gates
        self.finger, self.length = nm(w) // ng, nm(l)
        small = self.finger < PAD
        # The PCell moves a gate further from the contact where the Activ widens round it.
        self.gap = RULES["Cnt.c"] + RULES["Gat.d"] if small else RULES["Cnt.f"]
        self.height = max(self.finger, PAD)
        self.channel_bottom = (PAD - self.finger) // 2 if small else 0
        self.small = small
        self.end = RULES["Cnt.c"] + RULES["Cnt.a"] + self.gap
        self.pitch = self.length + 2 * self.gap + RULES["Cnt.a"]
        self.span = 2 * self.end + ng * self.length + (ng - 1) * (self.pitch - self.length)
        self.island = 2 * self.end + self.length
        self.top_gate, self.bottom_gate = gates in ("top", "both"), gates in ("bottom", "both")

        height, bar = self.height, RULES["M1.b"]
        self.source_bar = (-bar - BAR, -bar)
        self.drain_bar = (height + bar, height + bar + BAR)
        self.top_gate_bar = (self.drain_bar[1] + bar, self.drain_bar[1] + bar + BAR)
        self.bottom_gate_bar = (self.source_bar[0] - bar - BAR, self.source_bar[0] - bar)

        left = -(RING_SPACE + self.island) if dummies else 0
        right = self.span + (RING_SPACE + self.island if dummies else 0)
        top = (self.top_gate_bar if self.top_gate else self.drain_bar)[1] + bar
        bottom = (self.bottom_gate_bar if self.bottom_gate else self.source_bar)[0] - bar
        self.tap = db.Box(left - RING_SPACE, bottom, right + RING_SPACE, top)
        if well == "isolated":
            ring = ISOLATION["ring"]
            buried = ring - ISOLATION["buried_inset"]
            space = TAP_WIDTH + max(RULES["nmosi.c"], RULES["nmosi.b"] - buried)
            self.isolation_inner = self.tap.enlarged(space, space)
            self.isolation = self.isolation_inner.enlarged(ring, ring)
            shortfall = max(0, ISOLATION["minimum"] - self.isolation.width(), ISOLATION["minimum"] - self.isolation.height())
            self.isolation = self.isolation.enlarged(shortfall, shortfall)
            self.isolation_inner = self.isolation.enlarged(-ring, -ring)
        else:
            self.isolation = self.isolation_inner = None

    def columns(self, start, count):
        """Left edges of the contact columns of count fingers whose Activ starts at start."""
        return [start + RULES["Cnt.c"]] + [start + self.end + n * self.pitch + self.length + self.gap for n in range(count)]

    def gates_at(self, start, count):
        return [start + self.end + n * self.pitch for n in range(count)]

    def strip(self, x):
        """The Metal1 of one contact column within the Activ, as the PCell draws it."""
        if self.small:
            return db.Box(x, RULES["Cnt.c"] - RULES["M1.c1"], x + RULES["Cnt.a"], PAD - RULES["Cnt.c"] + RULES["M1.c1"])
        return db.Box(x, 0, x + RULES["Cnt.a"], self.height)

    def channel(self, x):
        return db.Box(x, self.channel_bottom, x + self.length, self.channel_bottom + self.finger)


def _insert(cell, name, *shapes):
    target = cell.shapes(layer(cell.layout(), name))
    for shape in shapes:
        target.insert(shape)


def _fingers(cell, plan, start, count):
    """Activ, gate poly with its end caps, S/D contacts and their Metal1, and pSD for a pMOS."""
    columns, gates = plan.columns(start, count), plan.gates_at(start, count)
    width = 2 * plan.end + count * plan.length + (count - 1) * (plan.pitch - plan.length)
    _insert(cell, "Activ", db.Box(start, plan.channel_bottom, start + width, plan.channel_bottom + plan.finger))
    if plan.small:
        _insert(cell, "Activ", *(db.Box(x - RULES["Cnt.c"], 0, x + RULES["Cnt.a"] + RULES["Cnt.c"], PAD) for x in columns))
    for x in gates:
        _insert(cell, "GatPoly", plan.channel(x).enlarged(0, RULES["Gat.c"]))
    for x in columns:
        contacts(cell, db.Box(x - RULES["Cnt.c"], 0, x + RULES["Cnt.a"] + RULES["Cnt.c"], plan.height))
        _insert(cell, "Metal1", plan.strip(x))
    if plan.model == "sg13_lv_pmos":
        reach = max(RULES["pSD.i"], plan.channel_bottom + RULES["pSD.c"])
        _insert(cell, "pSD", db.Box(start - RULES["pSD.c"], plan.channel_bottom - reach, start + width + RULES["pSD.c"],
                                    plan.channel_bottom + plan.finger + reach))
    return [plan.channel(x) for x in gates]


def _poly_bar(cell, plan, span, rows):
    """A contacted poly bar with its Metal1 over span (x0, x1) and rows (y0, y1). Returns the Metal1 box."""
    low, high = span
    if high - low < PAD:
        middle = (low + high) // 2
        low, high = middle - PAD // 2, middle + PAD // 2
    box = db.Box(low, rows[0], high, rows[1])
    _insert(cell, "GatPoly", box)
    _insert(cell, "Metal1", box)
    contacts(cell, box, RULES["Cnt.d"])
    return box


def _wiring(cell, plan):
    """Gate extensions and bars, S and D straps on Metal1. Returns {terminal: [nm boxes]}."""
    columns, gates = plan.columns(0, plan.ng), plan.gates_at(0, plan.ng)
    sources, drains = columns[0::2], columns[1::2]
    cap_top = plan.channel_bottom + plan.finger + RULES["Gat.c"]
    cap_bottom = plan.channel_bottom - RULES["Gat.c"]
    terminals = {"G": []}
    for x in gates:
        if plan.top_gate:
            _insert(cell, "GatPoly", db.Box(x, cap_top, x + plan.length, plan.top_gate_bar[1]))
        if plan.bottom_gate:
            _insert(cell, "GatPoly", db.Box(x, plan.bottom_gate_bar[0], x + plan.length, cap_bottom))
    span = (gates[0], gates[-1] + plan.length)
    if plan.top_gate:
        terminals["G"].append(_poly_bar(cell, plan, span, plan.top_gate_bar))
    if plan.bottom_gate:
        terminals["G"].append(_poly_bar(cell, plan, span, plan.bottom_gate_bar))

    for x in sources:
        _insert(cell, "Metal1", db.Box(x, plan.source_bar[0], x + RULES["Cnt.a"], plan.strip(x).top))
    for x in drains:
        _insert(cell, "Metal1", db.Box(x, plan.strip(x).bottom, x + RULES["Cnt.a"], plan.drain_bar[1]))
    terminals["S"] = [db.Box(sources[0], plan.source_bar[0], sources[-1] + RULES["Cnt.a"], plan.source_bar[1])]
    terminals["D"] = [db.Box(drains[0], plan.drain_bar[0], drains[-1] + RULES["Cnt.a"], plan.drain_bar[1])]
    _insert(cell, "Metal1", *terminals["S"], *terminals["D"])
    return terminals


def _dummy(cell, plan, start, toward, count=1):
    """count dummy fingers on an Activ island of their own, every gate and diffusion tied to the body ring at
    toward (x). Returns their channels."""
    channels = _fingers(cell, plan, start, count)
    columns = plan.columns(start, count)
    row = plan.drain_bar
    for channel in channels:
        _insert(cell, "GatPoly", db.Box(channel.left, channel.top + RULES["Gat.c"], channel.right, row[1]))
    pad = _poly_bar(cell, plan, (channels[0].left, channels[-1].right), row)
    for x in columns:
        _insert(cell, "Metal1", db.Box(x, plan.strip(x).bottom, x + RULES["Cnt.a"], row[1]))
    reach = (min(toward, columns[0]), max(toward, columns[-1] + RULES["Cnt.a"]))
    _insert(cell, "Metal1", db.Box(reach[0], row[0], reach[1], row[1]), pad)
    for channel in channels:
        cell.shapes(layer(cell.layout(), "TEXT")).insert(db.Text("dummy", channel.center().x, channel.center().y))
    return channels


def _isolation(cell, plan):
    """The kit's isolbox as its PCell draws it: nBuLay, an n-well ring with N+ Activ, a contact ring on Metal1."""
    inner, outer = plan.isolation_inner, plan.isolation
    ring = db.Region(outer) - db.Region(inner)
    inset = ISOLATION["active_inset"]
    # No Recog.diode or 'isolbox' text, unlike the PCell: with them the kit's LVS deck parts the ring's
    # contacts from the n-well, and signoff can't compare an isolbox at all.
    _insert(cell, "NWell", ring)
    _insert(cell, "nBuLay", outer.enlarged(-ISOLATION["buried_inset"], -ISOLATION["buried_inset"]))
    _insert(cell, "Activ", db.Region(outer.enlarged(-inset, -inset)) - db.Region(inner.enlarged(inset, inset)))
    return _isolation_metal(cell, plan, draw=True)


def _isolation_metal(cell, plan, draw):
    half = ISOLATION["metal_width"] // 2
    middle = plan.isolation_inner.enlarged(ISOLATION["metal_centre"], ISOLATION["metal_centre"])
    found = sides(middle.enlarged(-half, -half), ISOLATION["metal_width"])
    if draw:
        _insert(cell, "Metal1", db.Region(middle.enlarged(half, half)) - db.Region(middle.enlarged(-half, -half)))
        enclosure = (ISOLATION["metal_width"] - RULES["Cnt.a"]) // 2
        for side in found[:2]:
            contacts(cell, side, enclosure)
        for side in found[2:]:
            contacts(cell, side, enclosure, RULES["Cnt.b"] - enclosure)
    return found


def _check(model, w, l, ng, dummies, well, gates, name):
    path, line = caller()
    label = name or model
    check_device(path, line, label, model, w, l, ng)
    if well is not None and well not in WELLS[model]:
        raise InputError(path, line, f"{label}: a {model} is drawn in {' or '.join(WELLS[model])}, not {well!r}")
    if gates not in GATES:
        raise InputError(path, line, f"{label}: gate contacts go on {', '.join(GATES)}, not {gates!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies not in (0, 1):
        raise InputError(path, line, f"{label}: dummies is 0 or 1 at each end, not {dummies!r}")
    try:
        nm(w), nm(l)
    except ValueError as error:
        raise InputError(path, line, f"{label}: {error}") from None
    return well or WELLS[model][0]


def _name(model, w, l, ng, dummies, well, gates):
    return f"{model.split('_')[-1]}_{well}_w{w:g}_l{l:g}_ng{ng}_d{dummies}_{gates}".replace(".", "p")


def _draw(layout, model, w, l, ng, dummies, well, gates, name, body, tied=False):
    plan = _Plan(model, w, l, ng, dummies, well, gates)
    cell = layout.create_cell(name)
    dummy_channels = []
    if tied:
        channels, terminals = [], {}
        dummy_channels += _dummy(cell, plan, 0, plan.tap.left - TAP_WIDTH, ng)
    else:
        channels = _fingers(cell, plan, 0, ng) if body else [plan.channel(x) for x in plan.gates_at(0, ng)]
        terminals = _wiring(cell, plan)
    if dummies and body:
        dummy_channels += _dummy(cell, plan, -RING_SPACE - plan.island, plan.tap.left - TAP_WIDTH)
        dummy_channels += _dummy(cell, plan, plan.span + RING_SPACE, plan.tap.right + TAP_WIDTH)
    terminals["B"] = draw_ring(cell, plan.tap, "ntap" if model == "sg13_lv_pmos" else "ptap")
    if well == "nwell":
        _insert(cell, "NWell", plan.tap.enlarged(TAP_WIDTH + RULES["NW.e"], TAP_WIDTH + RULES["NW.e"]))
    if well == "isolated":
        terminals["NW"] = _isolation(cell, plan) if body else _isolation_metal(cell, plan, draw=False)
    return Mos(cell, model, w, l, ng, dummies, well, gates, {key: [um_box(box) for box in boxes] for key, boxes in terminals.items()},
               [um_box(box) for box in channels], [um_box(box) for box in dummy_channels], plan.isolation and um_box(plan.isolation))


def mos(layout, model, w, l, ng=1, dummies=1, well=None, gates="top", name=None, tied=False):
    """One device as a cell of layout: w is the total width and l the length in um, ng the fingers.

    well is "nwell" (the only one for sg13_lv_pmos), "substrate" or "isolated" (sg13_lv_nmos). dummies (0 or 1)
    puts a dummy finger at each end, on its own Activ island, shorted to the body. gates is "top", "bottom" or
    "both". tied draws a dummy unit: the same cell with every finger a dummy, so it has only the B (and NW)
    terminals. Bad input raises InputError at the caller's file and line."""
    well = _check(model, w, l, ng, dummies, well, gates, name)
    default = ("tied_" if tied else "") + _name(model, w, l, ng, dummies, well, gates)
    return _draw(layout, model, w, l, ng, dummies, well, gates, name or default, True, tied)


@functools.lru_cache(maxsize=None)
def footprint(model, w, l, ng=1, dummies=1, well=None, gates="top"):
    """(width, height) in um of the cell that mos() draws, an isolated well's n-well ring included: the sizer's
    estimate of a layout takes its devices from here."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    box = mos(layout, model, w, l, ng, dummies, well, gates).cell.dbbox()
    return round(box.width(), 6), round(box.height(), 6)


def frame(layout, model, w, l, ng=1, dummies=1, well=None, gates="top", name=None):
    """What mos() draws round the fingers, for a kit PCell placed at the origin (and the kit's isolbox at
    .isolation) in a twin cell. The places of the dummies are left empty, so that the rings have the same size."""
    well = _check(model, w, l, ng, dummies, well, gates, name)
    return _draw(layout, model, w, l, ng, dummies, well, gates, name or "frame_" + _name(model, w, l, ng, dummies, well, gates), False)
