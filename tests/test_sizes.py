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


def folder(tmp_path):
    path = tmp_path / "ota_bulk.sizes.yaml"
    path.mkdir()
    return path, 0, "is a directory, not a sizes file"


BAD = [latin1, unit_key, folder]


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
