import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from analogsizer import sizes
from analogsizer.errors import InputError
from analogsizer.layout import via_stack
from analogsizer.layout.tech import LAYERS
from analogsizer.layout_check import LIMIT_NM, centroid_offsets

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ota_bulk_stage1.py"
SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
SCHEMATIC = ROOT / "xschem" / "ota_bulk_stage1.sch"
CASES = ROOT / "tests" / "cases" / "stage1_layout"
PORTS = ("VDD", "VSS", "VBP", "VINP", "VINN", "V1P", "V1N")
METALS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
DEVICE = re.compile(r"^(M[123])([AB])_(\d+)$")

spec = importlib.util.spec_from_file_location("ota_bulk_stage1", SCRIPT)
stage1 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage1)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=ROOT)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("ota_bulk_stage1")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name])))


def channels(cell, dummies=False):
    """Gate over Activ of the real fingers of one device cell, or of its dummies, in the cell's coordinates."""
    layout = cell.layout()
    marks = [shape.text.trans.disp for shape in cell.shapes(layout.layer(*LAYERS["TEXT"])).each()
             if shape.is_text() and shape.text.string == "dummy"]
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    return [polygon.bbox() for polygon in gates.each()
            if any(polygon.bbox().contains(db.Point(mark)) for mark in marks) == dummies]


def sizes_text(m1="{model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}", m3="{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4}"):
    return ("devices:\n"
            f"  M1A: {m1}\n"
            f"  M1B: {m1}\n"
            "  M2A: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8}\n"
            "  M2B: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8}\n"
            f"  M3A: {m3}\n"
            f"  M3B: {m3}\n")


# the written cell

def test_every_port_has_one_label_on_metal(gds):
    layout, top = read(gds)
    found = {}
    for (number, purpose), drawing in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing))).merged()
        for shape in top.shapes(layout.layer(number, purpose)).each():
            if shape.is_text():
                point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                found.setdefault(shape.text.string, []).append(metal.interacting(db.Region(point)).count())
    assert sorted(found) == sorted(PORTS)
    for port, hits in found.items():
        assert hits == [1], f"{port}: {hits}"


def test_devices_and_rings_are_subcells(gds):
    _, top = read(gds)
    names = sorted(instance.cell.name for instance in top.each_inst())
    expected = ([f"M1{side}_{n}" for side in "AB" for n in (1, 2)] + [f"M2{side}_{n}" for side in "AB" for n in (1, 2)]
                + [f"M3{side}_{n}" for side in "AB" for n in range(1, 5)] + ["guard_input_pair", "guard_loads"])
    assert names == sorted(expected)
    for instance in top.each_inst():
        if DEVICE.match(instance.cell.name):
            marks = [shape for shape in instance.cell.shapes(top.layout().layer(*LAYERS["TEXT"])).each() if shape.is_text()]
            assert [shape.text.string for shape in marks] == ["dummy", "dummy"]


def test_channel_counts_follow_the_sizes(gds):
    _, top = read(gds)
    fingers = {}
    for instance in top.each_inst():
        found = DEVICE.match(instance.cell.name)
        if found:
            fingers[found.group(1) + found.group(2)] = fingers.get(found.group(1) + found.group(2), 0) + len(channels(instance.cell))
    drawn = sizes.read(SIZES)
    assert fingers == {name: drawn[name].ng * drawn[name].units for name in ("M1A", "M1B", "M2A", "M2B", "M3A", "M3B")}
    assert fingers == {"M1A": 4, "M1B": 4, "M2A": 4, "M2B": 4, "M3A": 4, "M3B": 4}


def test_pairs_share_their_centroid(gds):
    _, top = read(gds)
    offsets = centroid_offsets(top)
    assert set(offsets) == {"M1", "M2", "M3"}
    for pair, offset in offsets.items():
        assert offset <= LIMIT_NM, f"{pair}: A and B centroids {offset:.1f} nm apart"


@pytest.mark.parametrize("moved", ["M2A_1", "M2B_2"])
@pytest.mark.parametrize("shift, within", [(15, True), (25, False)])
def test_centroid_measure_sees_a_moved_half(gds, moved, shift, within):
    # One M2 half of two moves the side's centroid by half the shift: 7.5 nm is in, 12.5 nm is out
    _, top = read(gds)
    instance = next(instance for instance in top.each_inst() if instance.cell.name == moved)
    instance.transform(db.Trans(shift, 0))
    assert (centroid_offsets(top)["M2"] <= LIMIT_NM) == within


# bad input

def untouched(tmp_path, sizes):
    out = tmp_path / "ota_bulk_stage1.gds"
    out.write_bytes(b"earlier build")
    result = run("--sizes", sizes, "--out", out)
    assert result.returncode != 0
    assert out.read_bytes() == b"earlier build"
    assert [path.name for path in tmp_path.iterdir() if path.suffix != ".yaml"] == [out.name]
    return result.stderr


def test_missing_sizes_file(tmp_path):
    with pytest.raises(InputError, match="nokit.sizes.yaml: no such sizes file"):
        stage1.stage_sizes(tmp_path / "nokit.sizes.yaml")
    assert "no such sizes file" in untouched(tmp_path, tmp_path / "nokit.sizes.yaml")


def test_sizes_without_m3b(tmp_path):
    with pytest.raises(InputError, match=r"no_m3b\.sizes\.yaml:8: M3B is missing beside M3A"):
        stage1.stage_sizes(CASES / "no_m3b.sizes.yaml")
    assert "M3B is missing" in untouched(tmp_path, CASES / "no_m3b.sizes.yaml")


def test_garbled_sizes_file(tmp_path):
    path = tmp_path / "garbled.sizes.yaml"
    path.write_text(sizes_text().replace("ng: 8}", "ng: 8", 1))
    with pytest.raises(InputError, match=r"garbled\.sizes\.yaml:\d+: not YAML"):
        stage1.stage_sizes(path)
    untouched(tmp_path, path)


@pytest.mark.parametrize("m1, m3, words", [
    ("{model: sg13_lv_pmos, w: 15.0, l: 2.0, ng: 3}", None, r":2: M1A: ng = 3 is odd; M1 is drawn in two halves"),
    (None, "{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 5}", r":6: M3A: units = 5, the stage needs 1 to 4"),
    (None, "{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 0}", r":6: M3A: units must be a whole number of at least 1"),
    (None, "{model: sg13_lv_nmos, w: 0.14, l: 10.0, ng: 1, units: 4}", r":6: M3A: a finger of 0\.14 um is under the kit's 0\.15"),
    ("{model: sg13_lv_nmos, w: 20.0, l: 2.0, ng: 4}", None, r":2: M1A: model sg13_lv_nmos, the stage needs sg13_lv_pmos"),
])
def test_sizes_the_floorplan_cannot_take(tmp_path, m1, m3, words):
    path = tmp_path / "stage1.sizes.yaml"
    path.write_text(sizes_text(**{key: value for key, value in (("m1", m1), ("m3", m3)) if value}))
    with pytest.raises(InputError, match=words):
        stage1.stage_sizes(path)


@pytest.mark.parametrize("m3, taken", [
    ("{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4}", (2, 4)),
    ("{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 3}", (2, 3)),
    ("{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 1}", (2, 1)),
    ("{model: sg13_lv_nmos, w: 0.45, l: 10.0, ng: 3, units: 4}", (3, 4)),
    ("{model: sg13_lv_nmos, w: 0.15, l: 10.0, ng: 1, units: 4}", (1, 4)),
])
def test_units_and_odd_fingers_of_m3_are_taken(tmp_path, m3, taken):
    path = tmp_path / "stage1.sizes.yaml"
    path.write_text(sizes_text(m1="{model: sg13_lv_pmos, w: 10.0, l: 2.0, ng: 2}", m3=m3))
    stage = stage1.stage_sizes(path)
    assert (stage["M1"].ng, stage["M3"].ng, stage["M3"].units) == (2, *taken)


# M3 at a quarter of its width

QUARTERS = {  # M3 entry: (netlist lines of M3A, what the line ends with, real fingers a side, dummy units a side)
    "{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 1}": (["XM3A"], "w=0.62u l=10u ng=2 m=1", 2, 3),
    "{model: sg13_lv_nmos, w: 0.16, l: 10.0, ng: 1, units: 4}": ([f"XM3A{unit}" for unit in range(1, 5)],
                                                                  "w=0.16u l=10u ng=1 m=1", 4, 0),
}


@pytest.mark.parametrize("m3", QUARTERS, ids=["one_unit", "one_finger"])
def test_quartered_m3_builds(tmp_path, monkeypatch, m3):
    names, sizes_words, fingers, spares = QUARTERS[m3]
    sizes = tmp_path / "quarter.sizes.yaml"
    sizes.write_text(sizes_text(m3=m3))
    gds, drawn, netlist = tmp_path / "stage1.gds", tmp_path / "xschem/ota_bulk_stage1.sch", tmp_path / "stage1.spice"
    assert run("--sizes", sizes, "--out", gds).returncode == 0
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    for arguments in (["schematic", SCHEMATIC, "--sizes", sizes, "--out", drawn], ["netlist", drawn, "--out", netlist]):
        result = subprocess.run([sys.executable, "-m", "analogsizer", *map(str, arguments)], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
        assert result.returncode == 0, result.stderr

    lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("XM3A")]
    assert [words[0] for words in lines] == names
    assert all(" ".join(words[5:]) == f"sg13_lv_nmos {sizes_words}" for words in lines)

    _, top = read(gds)
    real, dummies = {}, {}
    for instance in top.each_inst():
        found = re.match(r"^(M3[AB])_\d+(_dummy)?$", instance.cell.name)
        if found:
            real[found[1]] = real.get(found[1], 0) + len(channels(instance.cell))
            if found[2]:
                dummies[found[1]] = dummies.get(found[1], []) + [len(channels(instance.cell, dummies=True))]
    assert real == {"M3A": fingers, "M3B": fingers}
    # every finger of a dummy unit is a dummy, and so are the two at its ends
    assert dummies == ({"M3A": [4] * spares, "M3B": [4] * spares} if spares else {})


# via stacks up to Metal3

def test_via_stack_reaches_metal3():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vias")
    assert via_stack(cell, db.DBox(0, 0, 1.0, 0.3), "Metal1", "Metal3") == 2
    for name in ("Metal1", "Metal2", "Metal3"):
        assert region(cell, name).bbox() == db.Box(0, 0, 1000, 300)
    assert (region(cell, "Via1") ^ region(cell, "Via2")).is_empty() and region(cell, "Via2").count() == 2
    assert via_stack(cell, db.DBox(0, 1, 0.29, 1.29), "Metal2", "Metal3") == 1
    with pytest.raises(ValueError, match="no Via2 fits"):
        via_stack(cell, db.DBox(0, 2, 0.285, 2.3), "Metal2", "Metal3")
    with pytest.raises(ValueError, match="goes up from Metal3"):
        via_stack(cell, db.DBox(0, 3, 1.0, 3.3), "Metal3", "Metal2")
