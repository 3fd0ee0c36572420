import shutil
import subprocess
from pathlib import Path

import pytest

from analogsizer import twins
from analogsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "twins"
PAIRS = ["pmos", "nmos", "nmosiso"]


def both_orders(name):
    kit, own = CASES / "kit.spice", CASES / f"{name}.spice"
    return twins.compare(kit, own), twins.compare(own, kit)


def test_same_devices_match_despite_dummies_and_finger_order():
    assert both_orders("own") == ([], [])


@pytest.mark.parametrize("name", ["own_0p9", "own_w0p9"])
def test_figure_0p9_percent_apart_passes(name):
    assert both_orders(name) == ([], [])


@pytest.mark.parametrize("name, figure", [("own_1p1", "as is"), ("own_w1p1", "w is")])
def test_figure_1p1_percent_apart_fails(name, figure):
    for lines in both_orders(name):
        assert len(lines) == 1 and figure in lines[0] and "1.1 % apart" in lines[0]


def test_device_missing_on_one_side_fails():
    for lines in both_orders("own_missing"):
        assert lines == ["sg13_lv_pmos D=D1 G=G1 S=S1 B=B1: in kit.spice but not in own_missing.spice"]


@pytest.mark.parametrize("name, words", [
    ("own_garbled", "own_garbled.spice:7: X3: a transistor line needs four nodes"),
    ("own_no_as", "own_no_as.spice:4: X1: the extraction gives no as"),
    ("own_stray", "own_stray.spice:4: cannot read this line: Q7"),
    ("no_such_file", "no_such_file.spice: no such extracted netlist"),
])
def test_unreadable_netlist_fails(name, words):
    for first, second in ((CASES / "kit.spice", CASES / f"{name}.spice"), (CASES / f"{name}.spice", CASES / "kit.spice")):
        with pytest.raises(InputError) as error:
            twins.compare(first, second)
        assert words in str(error.value)


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* empty\n.subckt empty A\nRw0 A B 1\n.ends empty\n")
    with pytest.raises(InputError, match="holds no transistor"):
        twins.compare(CASES / "kit.spice", empty)


def test_command_exit_codes(capsys):
    assert twins.main([str(CASES / "kit.spice"), str(CASES / "own.spice")]) == 0
    assert twins.main([str(CASES / "kit.spice"), str(CASES / "own_1p1.spice")]) == 1
    assert twins.main([str(CASES / "kit.spice"), str(CASES / "own_stray.spice")]) == 2


def test_drawn_twins_extract_alike():
    for tool in ("make", "klayout", "signoff"):
        assert shutil.which(tool), f"{tool} is not installed"
    built = subprocess.run(["make", "primitives"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    cells = [f"twin_{kind}_{side}" for kind in PAIRS for side in ("own", "kit")]
    extracted = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *cells], cwd=ROOT, capture_output=True, text=True)
    assert extracted.returncode == 0 and "FAIL" not in extracted.stdout, extracted.stdout + extracted.stderr
    for kind in PAIRS:
        own, kit = (ROOT / "build" / "extracted" / f"twin_{kind}_{side}.spice" for side in ("own", "kit"))
        assert twins.compare(own, kit) == []
        assert len(twins.read(own)) == 3
