"""xschem's netlist as the Makefile and the sizing runs write it, and its device lines against a sizes file."""

import os
import re
from pathlib import Path

import pytest

from analogsizer import cli, schematic, sizes, xschem
from analogsizer.errors import InputError
from analogsizer.ngspice import RunError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "xschem/ota_bulk_stage1.sch"
SIZES = ROOT / "blocks/ota_bulk.sizes.yaml"
NETLIST = ROOT / "build/netlist/ota_bulk_stage1.spice"
BLOCK_NETLIST = ROOT / "build/netlist/ota_bulk.spice"
UNTOUCHED = "an older netlist that an error must leave as it is\n"


@pytest.fixture
def home(tmp_path, monkeypatch):
    """An empty home, as in CI."""
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def drawn(tmp_path, text=None):
    """The committed schematic with the committed sizes, in a folder of its own."""
    folder = tmp_path / "xschem"
    folder.mkdir(exist_ok=True)
    path = folder / COMMITTED.name
    schematic.rewrite(COMMITTED, SIZES, path)
    if text is not None:
        path.write_text(text(path.read_text()))
    return path


def old_netlist(tmp_path):
    out = tmp_path / "netlist" / "ota_bulk_stage1.spice"
    out.parent.mkdir()
    out.write_text(UNTOUCHED)
    return out


# netlisting

def test_netlist_is_the_makefiles(tmp_path, home):
    out = xschem.netlist(drawn(tmp_path), tmp_path / "netlist" / "ota_bulk_stage1.spice")
    written, made = out.read_text().splitlines(), NETLIST.read_text().splitlines()
    assert written[0] == f"** sch_path: {tmp_path / 'xschem' / COMMITTED.name}"
    assert written[1:] == made[1:]
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


def test_lvs_netlist_has_m_lines(tmp_path, home):
    out = xschem.netlist(drawn(tmp_path), tmp_path / "ota_bulk_stage1.lvs.spice", lvs=True)
    written = out.read_text()
    assert re.search(r"^MM1A V1P VBP VDD VINP sg13_lv_pmos w=19.28u l=2u ng=4 m=1$", written, re.M)
    assert len(re.findall(r"^MM\w+ ", written, re.M)) == 12
    assert not re.search(r"^XM", written, re.M)


def test_missing_symbol_fails_and_keeps_the_old_netlist(tmp_path, home):
    source = drawn(tmp_path, lambda text: text.replace("sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/nokit_pmos.sym"))
    out = old_netlist(tmp_path)
    with pytest.raises(RunError, match="left a device out of the netlist: M1A"):
        xschem.netlist(source, out)
    assert out.read_text() == UNTOUCHED
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]


def test_a_file_that_is_no_schematic_fails(tmp_path, home):
    source = drawn(tmp_path, lambda text: "not a schematic\n")
    out = old_netlist(tmp_path)
    assert cli.main(["netlist", str(source), "--out", str(out)]) == 1
    assert out.read_text() == UNTOUCHED


def test_missing_schematic_fails(tmp_path, home):
    out = old_netlist(tmp_path)
    with pytest.raises(InputError, match="no such schematic"):
        xschem.netlist(tmp_path / "none.sch", out)
    assert out.read_text() == UNTOUCHED


def test_no_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("HOME")
    with pytest.raises(RunError, match="HOME"):
        xschem.netlist(drawn(tmp_path), tmp_path / "ota_bulk_stage1.spice")


# device lines against the sizes

def copy(tmp_path, change, netlist=NETLIST):
    text = netlist.read_text()
    changed = change(text)
    assert changed != text, "the change must find its line"
    path = tmp_path / netlist.name
    path.write_text(changed)
    return path


def refused(path):
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
    assert caught.value.path == str(path)
    return caught.value


def line_of(path, start):
    return next(number for number, record in enumerate(path.read_text().splitlines(), 1) if record.startswith(start))


def test_made_netlist_holds_the_committed_sizes():
    xschem.check_sizes(NETLIST, SIZES, sizes.read(SIZES))


@pytest.mark.parametrize("old, new", [("XM3A3 V1P V1N VSS V1N sg13_lv_nmos w=0.6u", "XM3A3 V1P V1N VSS V1N sg13_lv_nmos w=0.64u"),
                                      ("XM2B V1N V1N VSS V1N sg13_lv_nmos w=2.64u l=10u", "XM2B V1N V1N VSS V1N sg13_lv_nmos w=2.64u l=2u"),
                                      ("XM1B V1N VBP VDD VINN sg13_lv_pmos w=19.28u l=2u ng=4",
                                       "XM1B V1N VBP VDD VINN sg13_lv_pmos w=19.28u l=2u ng=2"),
                                      ("XM1A V1P VBP VDD VINP sg13_lv_pmos", "XM1A V1P VBP VDD VINP sg13_lv_nmos")])
def test_older_sizes_name_the_netlist_line(tmp_path, old, new):
    path = copy(tmp_path, lambda text: text.replace(old, new, 1))
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
    line = next(number for number, record in enumerate(path.read_text().splitlines(), 1) if record.startswith(new))
    assert (caught.value.path, caught.value.line) == (str(path), line)
    assert "older than the sizes" in caught.value.message


def test_a_missing_unit_names_the_entry(tmp_path):
    path = copy(tmp_path, lambda text: re.sub(r"(?m)^XM3B4 .*\n", "", text))
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
    assert (caught.value.path, caught.value.line) == (str(SIZES), sizes.read(SIZES)["M3B"].line)
    assert f"M3B has 3 instances in {path} and units: 4 here" in caught.value.message


def test_an_instance_without_entry_is_named(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XM2B ", "XM9 ", 1))
    with pytest.raises(InputError, match="M9 has no entry"):
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))


def test_a_multiplier_is_refused(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XM3A2 V1P V1N VSS V1N sg13_lv_nmos w=0.6u l=10u ng=1 m=1",
                                                    "XM3A2 V1P V1N VSS V1N sg13_lv_nmos w=0.6u l=10u ng=1 m=2", 1))
    with pytest.raises(InputError, match=r":\d+: M3A2 has m=2; repeat the instance"):
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))


# the block over its stage

def test_made_block_netlist_holds_the_committed_sizes():
    xschem.check_sizes(BLOCK_NETLIST, SIZES, sizes.read(SIZES))


def test_stage_netlist_needs_none_of_the_block_entries():
    devices = sizes.read(SIZES)
    assert devices["CCB"].cell == "ota_bulk"
    xschem.check_sizes(NETLIST, SIZES, devices)


def test_capacitor_of_another_width_names_its_line(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XCCA V1P VOUTP cap_cmim w=26u ",
                                                    "XCCA V1P VOUTP cap_cmim w=25u ", 1), BLOCK_NETLIST)
    error = refused(path)
    assert error.line == line_of(path, "XCCA ")
    assert f"line {sizes.read(SIZES)['CCA'].line} gives it (cap_cmim w=26u l=26u); the netlist is older" in error.message


def test_a_missing_capacitor_is_named(tmp_path):
    path = copy(tmp_path, lambda text: re.sub(r"(?m)^XCCB .*\n", "", text), BLOCK_NETLIST)
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
    assert (caught.value.path, caught.value.line) == (str(SIZES), sizes.read(SIZES)["CCB"].line)
    assert "CCB has 0 instances" in caught.value.message


def test_a_unit_past_the_count_names_its_line(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XM3A4 V1P", "XM3A9 V1P", 1))
    error = refused(path)
    assert error.line == line_of(path, "XM3A9 ")
    assert "its instances are M3A1, M3A2, M3A3, M3A4" in error.message


def test_an_entry_of_a_cell_that_the_block_lacks_is_named(tmp_path):
    text = SIZES.read_text()
    assert "CT: {model: cap_cmim, w: 22.01, l: 22.01, cell: ota_bulk}" in text
    text = text.replace("CT: {model: cap_cmim, w: 22.01, l: 22.01, cell: ota_bulk}",
                        "CT: {model: cap_cmim, w: 22.01, l: 22.01, cell: ota_bulk_bias}")
    misspelled = tmp_path / "ota_bulk.sizes.yaml"
    misspelled.write_text(text)
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(BLOCK_NETLIST, misspelled, sizes.read(misspelled))
    assert (caught.value.path, caught.value.line) == (str(misspelled), sizes.read(misspelled)["CT"].line)
    assert "cell ota_bulk_bias is no subcircuit" in caught.value.message


def test_a_device_after_the_end_of_its_cell_is_refused(tmp_path):
    path = copy(tmp_path, lambda text: text.rstrip("\n") + "\nXM2A V1P V1P VSS V1P sg13_lv_nmos w=2.64u l=10u ng=4 m=1\n")
    error = refused(path)
    assert error.line == len(path.read_text().splitlines())
    assert "M2A has no entry" in error.message


def test_a_multiplier_on_a_capacitor_is_refused(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XCT IBIAS VSS cap_cmim w=22.01u l=22.01u m=1",
                                                    "XCT IBIAS VSS cap_cmim w=22.01u l=22.01u m=2", 1), BLOCK_NETLIST)
    error = refused(path)
    assert error.line == line_of(path, "XCT ")
    assert "CT has m=2; repeat the instance" in error.message


def test_device_under_another_cell_names_its_line(tmp_path):
    def move(text):
        record = re.search(r"(?m)^XM1A .*\n", text)[0]
        return text.replace(record, "", 1).replace("XCT ", record + "XCT ", 1)

    path = copy(tmp_path, move, BLOCK_NETLIST)
    error = refused(path)
    assert error.line == line_of(path, "XM1A ") < line_of(path, ".subckt ota_bulk_stage1 ")
    assert error.message == f"M1A has no entry in {SIZES} for cell ota_bulk"
