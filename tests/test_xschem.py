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
    assert re.search(r"^MM1A V1P VBP VDD VINP sg13_lv_pmos w=20u l=2u ng=4 m=1$", written, re.M)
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

def copy(tmp_path, change):
    path = tmp_path / "ota_bulk_stage1.spice"
    path.write_text(change(NETLIST.read_text()))
    return path


def test_made_netlist_holds_the_committed_sizes():
    xschem.check_sizes(NETLIST, SIZES, sizes.read(SIZES))


@pytest.mark.parametrize("old, new", [("XM3A3 V1P V1N VSS V1N sg13_lv_nmos w=0.62u", "XM3A3 V1P V1N VSS V1N sg13_lv_nmos w=0.64u"),
                                      ("XM2B V1N V1N VSS V1N sg13_lv_nmos w=2.72u l=10u", "XM2B V1N V1N VSS V1N sg13_lv_nmos w=2.72u l=2u"),
                                      ("XM1B V1N VBP VDD VINN sg13_lv_pmos w=20u l=2u ng=4", "XM1B V1N VBP VDD VINN sg13_lv_pmos w=20u l=2u ng=2"),
                                      ("XM1A V1P VBP VDD VINP sg13_lv_pmos", "XM1A V1P VBP VDD VINP sg13_lv_nmos")])
def test_older_sizes_name_the_netlist_line(tmp_path, old, new):
    path = copy(tmp_path, lambda text: text.replace(old, new, 1))
    with pytest.raises(InputError) as caught:
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
    line = next(number for number, record in enumerate(path.read_text().splitlines(), 1) if record.startswith(new))
    assert (caught.value.path, caught.value.line) == (str(path), line)
    assert "older than the sizes" in caught.value.message


def test_a_missing_unit_is_named(tmp_path):
    path = copy(tmp_path, lambda text: re.sub(r"(?m)^XM3B4 .*\n", "", text))
    with pytest.raises(InputError, match="M3B has 3 instances here and units: 4"):
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))


def test_an_instance_without_entry_is_named(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XM2B ", "XM9 ", 1))
    with pytest.raises(InputError, match="M9 has no entry"):
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))


def test_a_multiplier_is_refused(tmp_path):
    path = copy(tmp_path, lambda text: text.replace("XM3A2 V1P V1N VSS V1N sg13_lv_nmos w=0.62u l=10u ng=2 m=1",
                                                    "XM3A2 V1P V1N VSS V1N sg13_lv_nmos w=0.62u l=10u ng=2 m=2", 1))
    with pytest.raises(InputError, match=r":\d+: M3A2 has m=2; repeat the instance"):
        xschem.check_sizes(path, SIZES, sizes.read(SIZES))
