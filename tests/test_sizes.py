"""Bad sizes files, as every command that reads one must report them: file, line, exit 2 and nothing written."""

import subprocess
import sys
from pathlib import Path

import pytest

from analogsizer import files, sizes
from analogsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/sizes"
SIZES = ROOT / "blocks/ota_bulk.sizes.yaml"
UNTOUCHED = "an older output that an error must leave as it is\n"


def latin1(tmp_path):
    return CASES / "latin1.sizes.yaml", 6, "not UTF-8 text"


def unit_key(tmp_path):
    return CASES / "unit_key.sizes.yaml", 8, "M3A: unknown key 'unit'"


def capacitor_fingers(tmp_path):
    return CASES / "cap_ng.sizes.yaml", 24, "CCA: unknown key 'ng'; the keys are model, w, l, units and cell"


def folder(tmp_path):
    path = tmp_path / "ota_bulk.sizes.yaml"
    path.mkdir()
    return path, 0, "is a directory, not a sizes file"


BAD = [latin1, unit_key, capacitor_fingers, folder]


def place(path, line):
    return f"{path}:{line}:" if line else f"{path}:"


# the reader

@pytest.mark.parametrize("case", BAD, ids=lambda case: case.__name__)
def test_reader_names_file_and_line(tmp_path, case):
    path, line, words = case(tmp_path)
    with pytest.raises(InputError) as caught:
        sizes.read(path)
    assert (caught.value.path, caught.value.line) == (str(path), line)
    assert words in caught.value.message


def test_unknown_and_missing_keys_are_named_as_keys(tmp_path):
    path = tmp_path / "keys.sizes.yaml"
    path.write_text("devices:\n  M1A: {model: sg13_lv_pmos, width: 20.0, l: 2.0, ng: 4, unit: 1}\n")
    with pytest.raises(InputError, match=r":2: M1A: unknown keys 'unit', 'width'; missing key 'w'; the keys are"):
        sizes.read(path)


def test_text_reader_counts_lines_to_the_bad_byte(tmp_path):
    path = tmp_path / "late.txt"
    path.write_bytes(b"one\ntwo\nthree \xff\n")
    with pytest.raises(InputError) as caught:
        files.read_text(path, "test file")
    assert caught.value.line == 3
    assert files.read_text(SIZES, "sizes file") == SIZES.read_text()


# MIM capacitors and cells

def entry(tmp_path, fields):
    path = tmp_path / "entry.sizes.yaml"
    path.write_text(f"block: ota_bulk\ndevices:\n  CC: {{{fields}}}\n")
    return path


def refused(path):
    with pytest.raises(InputError) as caught:
        sizes.read(path)
    assert (caught.value.path, caught.value.line) == (str(path), 3)
    return caught.value.message


@pytest.mark.parametrize("w, l", [(1.14, 1.14), (1.14, 4934.0), (75.0, 75.0), (45.0, 125.0)])
def test_capacitor_at_the_kit_limits_is_read(tmp_path, w, l):
    device = sizes.read(entry(tmp_path, f"model: cap_cmim, w: {w}, l: {l}"))["CC"]
    assert (device.w, device.l, device.ng, device.units, device.cell, device.capacitor) == (w, l, 1, 1, None, True)


@pytest.mark.parametrize("w, l, words", [
    (1.13, 26.0, "w = 1.13 um is under the kit's 1.14 um for cap_cmim"),
    (26.0, 1.13, "l = 1.13 um is under the kit's 1.14 um"),
    (75.01, 75.0, "75.01 um by 75 um is over the kit's 5625 um2 for cap_cmim"),
    (45.0, 125.01, "45 um by 125.01 um is over"),
    (1.145, 26.0, "w = 1.145 um is off the 10 nm grid"),
    (26.0, 26.005, "l = 26.005 um is off the 10 nm grid"),
])
def test_capacitor_past_the_kit_limits_names_its_line(tmp_path, w, l, words):
    assert f"CC: {words}" in refused(entry(tmp_path, f"model: cap_cmim, w: {w}, l: {l}"))


@pytest.mark.parametrize("fields, words", [
    ("model: cap_cmim, w: 26.0", "missing key 'l'; the keys are model, w, l, units and cell"),
    ("model: cap_cmim, w: 26u, l: 26.0", "w must be a number in um, not '26u'"),
    ("model: cap_cmim, w: 26.0, l: 26.0, units: 0", "units must be a whole number of at least 1"),
    ("model: nokit, w: 26.0, l: 26.0, ng: 1", "unknown model 'nokit'; the models are sg13_lv_nmos, sg13_lv_pmos, cap_cmim"),
    ("model: cap_cmim, w: 26.0, l: 26.0, cell: ota-bulk", "cell must be the name of a schematic, not 'ota-bulk'"),
    ("model: cap_cmim, w: 26.0, l: 26.0, cell: 1", "cell must be the name of a schematic, not 1"),
])
def test_bad_entry_names_its_line(tmp_path, fields, words):
    assert f"CC: {words}" in refused(entry(tmp_path, fields))


def test_entries_of_a_cell_are_its_own_and_those_of_no_cell(tmp_path):
    path = tmp_path / "cells.sizes.yaml"
    path.write_text("devices:\n"
                    "  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}\n"
                    "  M4A: {model: sg13_lv_pmos, w: 2.0, l: 1.0, ng: 1, cell: ota_bulk}\n"
                    "  CT: {model: cap_cmim, w: 22.0, l: 22.0}\n")
    devices = sizes.read(path)
    assert devices["M4A"].cell == "ota_bulk"
    assert sorted(sizes.of_cell(devices, "ota_bulk_stage1")) == ["CT", "M1A"]
    assert sorted(sizes.of_cell(devices, "ota_bulk")) == ["CT", "M4A"]
    assert sorted(sizes.of_cell(sizes.read(SIZES), "ota_bulk_stage1")) == ["M1A", "M1B", "M2A", "M2B", "M3A", "M3B"]


# the commands

def run(*arguments):
    return subprocess.run([sys.executable, *map(str, arguments)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=ROOT)


def schematic_command(path, out):
    return run("-m", "analogsizer", "schematic", ROOT / "xschem/ota_bulk_stage1.sch", "--sizes", path, "--out", out)


def layout_command(path, out):
    return run(ROOT / "layout/ota_bulk_stage1.py", "--sizes", path, "--out", out)


def hand_run(path, out):
    return run(ROOT / "sizing/stage1_hand.py", "--sizes", path, "--build", out.parent / "runs", "--corners", "tt_27")


@pytest.mark.parametrize("command", [schematic_command, layout_command, hand_run], ids=lambda command: command.__name__)
@pytest.mark.parametrize("case", BAD, ids=lambda case: case.__name__)
def test_command_exits_2_and_writes_nothing(tmp_path, case, command):
    path, line, words = case(tmp_path)
    out = tmp_path / "out" / "ota_bulk_stage1.out"
    out.parent.mkdir()
    out.write_text(UNTOUCHED)
    result = command(path, out)
    assert result.returncode == 2, result.stderr
    assert f"{place(path, line)} {words}" in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
    assert out.read_text() == UNTOUCHED
    assert sorted(item.name for item in out.parent.iterdir()) == [out.name]
