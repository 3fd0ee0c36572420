import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from analogsizer import cli
from analogsizer.layout import guard_ring, mos
from analogsizer.layout.tech import layer, um_box
from analogsizer.layout_check import Block, centroid_offsets, check_cell, report

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
PITCH = 10_000  # nm between the origins of neighbouring devices in a synthetic row
ROW = {"pair_row": Block(("M1",), {"test group": ("M1",)})}
STAGE_PASSES = "ota_bulk_stage1: pairs M1, M2, M3 and the guard rings round the input pair and the nMOS group pass"


def draw(rows, bare=(), shifts=None, name="pair_row"):
    """A top cell with one row of nMOS devices per pair, as [("M1", "ABBA")], and one ptap ring round all of
    them. Devices in bare have no dummies, and shifts moves devices by (dx, dy) nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for y, (pair, sides) in enumerate(rows):
        counts = {}
        for x, side in enumerate(sides):
            counts[side] = counts.get(side, 0) + 1
            device = f"{pair}{side}_{counts[side]}"
            found = mos(layout, "sg13_lv_nmos", 1, 0.13, 2, dummies=0 if device in bare else 1, well="substrate", name=device)
            dx, dy = (shifts or {}).get(device, (0, 0))
            top.insert(db.CellInstArray(found.cell.cell_index(), db.Trans(x * PITCH + dx, y * PITCH + dy)))
    ring = guard_ring(layout, um_box(top.bbox().enlarged(500, 500)), "ptap", "guard")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    return layout, top


def cut(cell, name, gap):
    shapes = cell.shapes(layer(cell.layout(), name))
    kept = db.Region(shapes) - db.Region(gap)
    shapes.clear()
    shapes.insert(kept)


def one_device():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, mos(layout, "sg13_lv_nmos", 1, 0.13, 2, well="substrate", name="M1A_1")


def beside(layout, device):
    """Failures of a pair with device as A and an unchanged B, with no ring asked for."""
    top = layout.create_cell("pair_row")
    other = mos(layout, "sg13_lv_nmos", 1, 0.13, 2, well="substrate", name="M1B_1")
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(PITCH, 0)))
    return check_cell(top, {"pair_row": Block(("M1",), {})})[0]


def stage(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("ota_bulk_stage1")


# synthetic rows

def test_a_common_centroid_row_passes():
    _, top = draw([("M1", "ABBA")])
    assert check_cell(top, ROW) == ([], "pair_row: pairs M1 and the guard rings round the test group pass")
    assert centroid_offsets(top) == {"M1": 0.0}


@pytest.mark.parametrize("moved", ["M1A_2", "M1B_2"])
@pytest.mark.parametrize("direction", [(1, 0), (0, 1)])
@pytest.mark.parametrize("shift, apart", [(20, 10.0), (30, 15.0)])
def test_centroid_limit(moved, direction, shift, apart):
    # One device of two on a side moves its side's centroid by half the shift
    _, top = draw([("M1", "ABBA")], shifts={moved: (direction[0] * shift, direction[1] * shift)})
    assert centroid_offsets(top)["M1"] == pytest.approx(apart)
    failures, _ = check_cell(top, ROW)
    if apart <= 10:
        assert failures == []
    else:
        assert len(failures) == 1
        assert failures[0].startswith("pair_row: M1 centroids of A and B are 15.0 nm apart, more than 10 nm (M1A_1 ... M1B_2, box (")


@pytest.mark.parametrize("name", ["Activ", "Metal1", "pSD"])
def test_a_ring_with_one_gap_fails(name):
    layout, top = draw([("M1", "ABBA")])
    ring = layout.cell("guard")
    box = ring.bbox()
    middle = box.center().y
    cut(ring, name, db.Box(box.right - 1000, middle - 500, box.right + 1000, middle + 500))
    failures, _ = check_cell(top, ROW)
    assert len(failures) == 1
    assert failures[0].startswith("pair_row: no closed guard ring round the test group (M1A_1 ... M1B_2, box (")


def test_a_ring_round_part_of_the_group_fails():
    layout, top = draw([("M1", "ABBA")])
    ring = guard_ring(layout, db.DBox(-2.5, -1.5, 2 * PITCH / 1000 - 6, 2.5), "ptap", "short_guard")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    layout.delete_cell(layout.cell("guard").cell_index())
    failures, _ = check_cell(top, ROW)
    assert [line.split(" (")[0] for line in failures] == ["pair_row: no closed guard ring round the test group"]


@pytest.mark.parametrize("bare", ["M1A_2", "M1B_2"])
def test_a_device_without_dummies_fails_on_either_side(bare):
    _, top = draw([("M1", "ABBA")], bare=[bare])
    failures, _ = check_cell(top, ROW)
    assert len(failures) == 1
    assert failures[0].startswith(f"pair_row: {bare} of pair M1 has no dummy at either end (box (")


@pytest.mark.parametrize("end, index", [("left", 0), ("right", 1)])
@pytest.mark.parametrize("change, words", [("no gate", "either end"), ("wider gate", "the {end} end")])
def test_one_missing_or_unequal_dummy_is_seen(end, index, change, words):
    # A gate one grid step longer on each side is no longer the device's gate length. Without its gate the
    # dummy's island drops out, and the one dummy left has no island with channels beside the fingers'.
    layout, device = one_device()
    channel = device.dummy_channels[index].to_itype(0.001)
    poly = device.cell.shapes(layer(layout, "GatPoly"))
    hit = [shape for shape in poly.each() if shape.bbox().overlaps(channel)]
    assert len(hit) == 1
    if change == "no gate":
        poly.erase(hit[0])
    else:
        hit[0].box = hit[0].box.enlarged(5, 0)
    failures = beside(layout, device)
    assert [line.split(" (box")[0] for line in failures if "dummy" in line] == [f"pair_row: M1A_1 of pair M1 has no dummy at {words.format(end=end)}"]


@pytest.mark.parametrize("change, words", [("wider finger", "has fingers of 2 lengths, so its dummies can't be told apart"),
                                           ("no poly", "has no channel")])
def test_fingers_that_cant_be_judged_fail(change, words):
    layout, device = one_device()
    poly = device.cell.shapes(layer(layout, "GatPoly"))
    if change == "no poly":
        poly.clear()
    else:
        finger = next(shape for shape in poly.each() if shape.bbox().overlaps(device.channels[0].to_itype(0.001)))
        finger.box = finger.box.enlarged(5, 0)
    failures = beside(layout, device)
    assert f"pair_row: M1A_1 of pair M1 {words} (box (-1.56, -0.99; 2.88, 1.97) um)" in failures


@pytest.mark.parametrize("pairs", [("M1", "M2"), ("M2", "M1")])
def test_the_verdict_does_not_hang_on_the_order_of_the_pairs(pairs):
    _, top = draw([("M1", "ABBA"), ("M2", "BAAB")], bare=["M1B_1"], shifts={"M2A_1": (30, 0)})
    blocks = {"pair_row": Block(pairs, {"both pairs": pairs})}
    failures, _ = check_cell(top, blocks)
    assert sorted(line.split(" (")[0] for line in failures) == [
        "pair_row: M1B_1 of pair M1 has no dummy at either end",
        "pair_row: M2 centroids of A and B are 15.0 nm apart, more than 10 nm",
    ]


@pytest.mark.parametrize("groups", [("M1", "M2"), ("M2", "M1")])
def test_one_ring_round_two_groups_serves_neither(groups):
    _, top = draw([("M1", "ABBA"), ("M2", "BAAB")])
    failures, _ = check_cell(top, {"pair_row": Block(groups, {f"{pair} group": (pair,) for pair in groups})})
    assert sorted(line.split(" (")[0] for line in failures) == [
        "pair_row: no closed guard ring round the M1 group",
        "pair_row: no closed guard ring round the M2 group",
    ]


# what the table asks for

def test_pairs_without_an_entry_fail():
    _, top = draw([("M1", "AB")], name="unknown_block")
    failures, _ = check_cell(top, ROW)
    assert [line.split(" (")[0] for line in failures] == ["unknown_block: no entry says which rings it needs"]


def test_a_listed_pair_that_is_missing_or_one_sided_fails():
    _, top = draw([("M1", "AA"), ("M4", "AB")])
    failures, _ = check_cell(top, {"pair_row": Block(("M1", "M2"), {"test group": ("M1",)})})
    assert [line.split(" (")[0] for line in failures] == [
        "pair_row: pair M4 is not in its entry",
        "pair_row: pair M1 has no B device",
        "pair_row: pair M2 is missing",
    ]


def test_twin_cells_have_nothing_to_check(capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("twin_nmos_own")
    for n in (1, 2):
        device = mos(layout, "sg13_lv_nmos", 1, 0.13, n, well="substrate", name=f"nmos{n}")
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(n * PITCH, 0)))
    assert check_cell(top) == ([], "twin_nmos_own: no device pairs, nothing to check")

    built = sorted((ROOT / "build" / "gds").glob("twin_*.gds"))
    assert built, "build/gds holds no twin cells; make primitives writes them"
    assert report(built) == 0
    assert capsys.readouterr().out.splitlines() == [f"{path.stem}: no device pairs, nothing to check" for path in built]


# the generated stage

def test_the_stage_passes(gds, capsys):
    assert report([gds]) == 0
    assert capsys.readouterr().out.splitlines() == [STAGE_PASSES]


def test_the_stage_without_its_input_ring_fails(gds):
    layout, top = stage(gds)
    layout.delete_cell(layout.cell("guard_input_pair").cell_index())
    failures, _ = check_cell(top)
    assert len(failures) == 1
    assert failures[0].startswith("ota_bulk_stage1: no closed guard ring round the input pair (M1A_1 ... M1B_2, box (")


def test_the_command_line(gds):
    result = subprocess.run([sys.executable, "-m", "analogsizer", "check-layout", str(gds)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=ROOT)
    assert (result.returncode, result.stdout.strip(), result.stderr) == (0, STAGE_PASSES, "")


# bad input

@pytest.mark.parametrize("kind, words", [
    ("missing", "no such GDS file"),
    ("empty", "not a GDS file"),
    ("text", "not a GDS file"),
    ("random", "not a GDS file"),
    ("truncated", "not a readable GDS file (Unexpected end-of-file"),
])
def test_bad_input_stops_the_check(tmp_path, gds, capsys, kind, words):
    path = tmp_path / f"{kind}.gds"
    data = gds.read_bytes()
    contents = {"empty": b"", "text": b"ota_bulk_stage1\n", "random": bytes(range(256)) * 4, "truncated": data[:len(data) // 2]}
    if kind in contents:
        path.write_bytes(contents[kind])
    before = sorted(tmp_path.iterdir())
    assert cli.main(["check-layout", str(gds), str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"analogsizer: {path}: {words}")
    assert sorted(tmp_path.iterdir()) == before


def make_check(copy):
    return subprocess.run(["make", "--no-print-directory", "check-layout"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=copy)


def test_make_target_runs_in_a_copy(tmp_path, gds):
    copy = tmp_path / "copy"
    (copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "analogsizer", copy / "analogsizer", ignore=shutil.ignore_patterns("__pycache__"))
    result = make_check(copy)
    assert result.returncode != 0
    assert "check-layout: build/gds holds no .gds file" in result.stdout

    shutil.copy(gds, copy / "build" / "gds")
    result = make_check(copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == STAGE_PASSES

    # The copy's own package must be the one that runs, not the editable install
    with open(copy / "analogsizer" / "layout_check.py", "a") as handle:
        handle.write("LIMIT_NM = -1\n")
    result = make_check(copy)
    assert result.returncode != 0 and "more than -1 nm" in result.stdout


@pytest.mark.parametrize("fault", ["no_guard_ring", "no_dummies"])
def test_fault_patches_apply(fault):
    path = FAULTS / f"{fault}.patch"
    assert path.read_text().startswith("Deliberate test bug: ")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(path)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
