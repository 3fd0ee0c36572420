import klayout.db as db
import pytest

from analogsizer.errors import InputError
from analogsizer.layout import guard_ring, mos, via_stack
from analogsizer.layout.tech import LAYERS


def region(cell, name):
    found = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name])))
    found.merge()
    return found


def um(box):
    return box.to_itype(0.001)


def texts(cell, word):
    index = cell.layout().layer(*LAYERS["TEXT"])
    return [shape.text.trans.disp for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == word]


@pytest.fixture
def layout():
    found = db.Layout()
    found.dbu = 0.001
    return found


@pytest.mark.parametrize("arguments, words", [
    (dict(model="sg13_lv_nmos", w=0.14, l=0.13), "a finger of 0.14 um is under the kit's 0.15 um"),
    (dict(model="sg13_lv_nmos", w=1.0, l=0.12), "l = 0.12 um is under the kit's 0.13 um"),
    (dict(model="sg13_lv_pmos", w=1.0, l=0.13, ng=0), "ng must be a whole number of at least 1, not 0"),
    (dict(model="nokit_nmos", w=1.0, l=0.13), "unknown model 'nokit_nmos'"),
    (dict(model="sg13_lv_nmos", w=1.005, l=0.13), "finger width = 1.005 um is off the 10 nm grid"),
    (dict(model="sg13_lv_pmos", w=1.0, l=0.13, well="isolated"), "a sg13_lv_pmos is drawn in nwell, not 'isolated'"),
    (dict(model="sg13_lv_nmos", w=1.0, l=0.13, gates="left"), "gate contacts go on top, bottom, both, not 'left'"),
    (dict(model="sg13_lv_nmos", w=1.0, l=0.13, dummies=2), "dummies is 0 or 1 at each end, not 2"),
])
def test_bad_input_names_the_problem_and_the_caller(layout, arguments, words):
    with pytest.raises(InputError) as error:
        mos(layout, **arguments)
    assert words in str(error.value)
    assert error.value.path == __file__ and error.value.line > 0
    assert layout.cells() == 0


@pytest.mark.parametrize("model, w, l, ng, well", [
    ("sg13_lv_pmos", 20, 2, 4, "nwell"),
    ("sg13_lv_nmos", 1, 0.13, 1, "substrate"),
    ("sg13_lv_nmos", 0.5, 2, 2, "isolated"),
])
def test_gates_fingers_and_dummies(layout, model, w, l, ng, well):
    device = mos(layout, model, w, l, ng, well=well)
    gates = region(device.cell, "GatPoly") & region(device.cell, "Activ")
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    assert len(boxes) == ng + 2
    for box in boxes:
        assert (box.width(), box.height()) == (round(l * 1000), round(w / ng * 1000))
    assert [um(box) for box in device.channels] == boxes[1:-1]
    assert [um(box) for box in device.dummy_channels] == [boxes[0], boxes[-1]]

    # Each dummy has its own Activ island, marked by its text
    islands = [island for island in region(device.cell, "Activ").each() if not (db.Region(island) & gates).is_empty()]
    assert sorted((db.Region(island) & gates).count() for island in islands) == sorted([1, 1, ng])
    marks = texts(device.cell, "dummy")
    assert sorted(point.x for point in marks) == [boxes[0].center().x, boxes[-1].center().x]


def test_dummies_are_shorted_to_the_body_ring(layout):
    device = mos(layout, "sg13_lv_nmos", 4, 2, 4, well="substrate")
    metal = region(device.cell, "Metal1")
    ring = next(polygon for polygon in metal.each() if polygon.bbox().contains(um(device.terminals["B"][0]).center()))
    contacts = db.Region(device.cell.begin_shapes_rec(layout.layer(*LAYERS["Cont"])))
    for channel in device.dummy_channels:
        near = contacts.interacting(db.Region(um(channel).enlarged(600, 2000)))
        assert near.count() > 3 and (near - db.Region(ring)).is_empty()
    for terminal in ("S", "D", "G"):
        assert not db.Region(ring).interacting(db.Region(um(device.terminals[terminal][0]))).count()


def test_terminals_lie_on_metal1(layout):
    device = mos(layout, "sg13_lv_nmos", 4, 2, 4, well="isolated", gates="both")
    metal = region(device.cell, "Metal1")
    assert set(device.terminals) == {"S", "D", "G", "B", "NW"}
    assert len(device.terminals["G"]) == 2
    for boxes in device.terminals.values():
        for box in boxes:
            assert (db.Region(um(box)) - metal).is_empty()
    top, bottom = sorted(device.terminals["G"], key=lambda box: -box.bottom)
    assert top.bottom > device.terminals["D"][0].top and bottom.top < device.terminals["S"][0].bottom


def test_isolated_well_draws_buried_layer_and_ring(layout):
    device = mos(layout, "sg13_lv_nmos", 2, 2, 1, well="isolated")
    outer = um(device.isolation)
    assert region(device.cell, "nBuLay").bbox() == outer.enlarged(-400, -400)
    assert region(device.cell, "NWell").bbox() == outer
    assert min(outer.width(), outer.height()) >= 3000
    assert region(device.cell, "Activ").bbox() == outer.enlarged(-240, -240)


def test_pmos_sits_in_its_own_well(layout):
    device = mos(layout, "sg13_lv_pmos", 1, 0.13, 1)
    wells = region(device.cell, "NWell")
    assert wells.count() == 1
    assert (region(device.cell, "Activ") - wells).is_empty()


def test_small_finger_gets_contact_pads(layout):
    device = mos(layout, "sg13_lv_nmos", 0.25, 2, 1, dummies=0)
    gates = region(device.cell, "GatPoly") & region(device.cell, "Activ")
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())] == [(2000, 250)]
    assert um(device.channels[0]).bottom == 25


@pytest.mark.parametrize("kind, implant, margin", [("ptap", "pSD", 30), ("ntap", "NWell", 240)])
def test_guard_ring_encloses_the_box(layout, kind, implant, margin):
    ring = guard_ring(layout, db.DBox(0, 0, 10, 5), kind)
    active = region(ring.cell, "Activ")
    assert active.count() == 1 and active.holes().bbox() == db.Box(0, 0, 10000, 5000)
    assert active.bbox() == db.Box(-300, -300, 10300, 5300)
    assert region(ring.cell, implant).bbox() == active.bbox().enlarged(margin, margin)
    assert len(ring.terminals["ring"]) == 4


@pytest.mark.parametrize("box, kind, words", [
    (db.DBox(0, 0, 10, 5), "nokit_tap", "a guard ring is one of ptap, ntap"),
    (db.DBox(0, 0, 10.002, 5), "ptap", "off the 5 nm grid"),
    (db.DBox(0, 0, 0, 5), "ptap", "needs a box with an inside"),
])
def test_guard_ring_bad_input(layout, box, kind, words):
    with pytest.raises(InputError, match=words):
        guard_ring(layout, box, kind)


def test_via_stack_fills_its_box(layout):
    cell = layout.create_cell("vias")
    assert via_stack(cell, db.DBox(0, 0, 1.0, 0.3)) == 2
    assert region(cell, "Metal2").bbox() == db.Box(0, 0, 1000, 300)
    with pytest.raises(ValueError, match="needs 290 nm each way"):
        via_stack(cell, db.DBox(0, 0, 0.2, 0.2))
