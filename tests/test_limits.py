from collections import Counter
from pathlib import Path

import pytest

from analogsizer import limits
from analogsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/limits"
LIMITS = ROOT / "signoff/ota_bulk.limits.toml"


def refused(read, path):
    with pytest.raises(InputError) as caught:
        read(path)
    assert caught.value.path == str(path)
    return caught.value


# the committed file

def test_committed_corners_put_the_mim_cap_with_the_process():
    corners = limits.corners(LIMITS)
    assert len(corners) == 15
    assert Counter((corner.process, corner.cap) for corner in corners) == {
        ("tt", "typ"): 3, ("ss", "wcs"): 3, ("ff", "bcs"): 3, ("sf", "typ"): 3, ("fs", "typ"): 3}
    assert corners[0] == limits.Corner("tt_27", "tt", 27, 1.2, "typ")


def test_committed_rows_keep_their_order_and_bounds():
    rows = limits.rows(LIMITS)
    assert rows[0] == limits.Row("dc_gain", "loop.dc_gain_db", 55, None, "dB", False)
    offset = next(row for row in rows if row.name == "offset")
    assert (offset.low, offset.high, offset.unit) == (-20, 20, "mV")
    assert next(row for row in rows if row.name == "cmrr").stretch


# bad files

@pytest.mark.parametrize("case, read, words", [
    ("no_corner", limits.corners, "there is no [[corner]] entry"),
    ("unknown_process", limits.corners, "corner typ_125: the process must be one of tt, ss, ff, sf, fs"),
    ("unknown_cap", limits.corners, "cap 'wc' is none of typ, wcs, bcs"),
    ("spec_without_figure", limits.rows, "a [[spec]] row needs a name and a figure"),
    ("not_toml", limits.corners, "not TOML"),
    ("not_toml", limits.rows, "not TOML"),
])
def test_bad_limits_file_is_named(case, read, words):
    error = refused(read, CASES / f"{case}.toml")
    assert words in error.message


CORNER = '[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = 1.2\ntemp = {temp}\n'


@pytest.mark.parametrize("text, line, words", [
    (CORNER.format(name="tt_27", temp=27) + CORNER.format(name="tt_27", temp=125), 6, "corner tt_27 is given twice"),
    (CORNER.format(name="tt_27", temp="true"), 1, "temp must be a number"),
    ('[[spec]]\nname = "gain"\nfigure = "loop.dc_gain_db"\nmin = 60\nmax = 55\n', 1, "min 60 is above max 55"),
    ('[[spec]]\nname = "gain"\nfigure = "loop.dc_gain_db"\nmin = "55"\n', 1, "min must be a number"),
])
def test_bad_entry_names_its_header_line(tmp_path, text, line, words):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    error = refused(limits.rows if "[[spec]]" in text else limits.corners, path)
    assert (error.path, error.line) == (str(path), line)
    assert words in error.message


def test_missing_limits_file_is_named(tmp_path):
    assert "no such limits file" in refused(limits.corners, tmp_path / "none.toml").message


def test_rows_of_several_files_come_in_their_order():
    rows = limits.rows(CASES / "no_corner.toml", LIMITS)
    assert [row.name for row in rows[:2]] == ["dc_gain", "dc_gain"]
    assert len(rows) == 1 + len(limits.rows(LIMITS))


def test_not_toml_names_its_line():
    assert refused(limits.corners, CASES / "not_toml.toml").line == 2


def test_single_corner_table_is_named():
    error = refused(limits.corners, CASES / "single_corner.toml")
    assert "[[corner]]" in error.message and error.line > 0


def test_a_header_with_a_comment_is_a_header(tmp_path):
    path = tmp_path / "commented.toml"
    path.write_text('[[corner]]  # the typical corner\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n'
                    '[[ corner ]]\nname = "ss_125"\nprocess = "ss"\ntemp = 125\ncap = "wcs"\n')
    assert [(corner.name, corner.cap) for corner in limits.corners(path)] == [("tt_27", "typ"), ("ss_125", "wcs")]
