import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from analogsizer import cli, schematic, xschem
from analogsizer.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "xschem/ota_bulk_stage1.sch"
BLOCK = ROOT / "xschem/ota_bulk.sch"
CASES = ROOT / "tests/cases/schematic"
STAND_IN = CASES / "ota_bulk.sizes.yaml"
SIZES = ROOT / "blocks/ota_bulk.sizes.yaml"
UNTOUCHED = "an older output that an error must leave as it is\n"

PORTS = "VDD VSS VBP VINP VINN V1P V1N"
DEVICES = {  # name: (D G S B, model)
    "M1A": ("V1P VBP VDD VINP", "sg13_lv_pmos"), "M1B": ("V1N VBP VDD VINN", "sg13_lv_pmos"),
    "M2A": ("V1P V1P VSS V1P", "sg13_lv_nmos"), "M2B": ("V1N V1N VSS V1N", "sg13_lv_nmos"),
    **{f"M3A{unit}": ("V1P V1N VSS V1N", "sg13_lv_nmos") for unit in range(1, 5)},
    **{f"M3B{unit}": ("V1N V1P VSS V1P", "sg13_lv_nmos") for unit in range(1, 5)},
}


def line_of(text, fragment):
    return text[:text.index(fragment)].count("\n") + 1


def instance_line(name, source=COMMITTED):
    return line_of(source.read_text(), f"{{name={name}\n")


def sizes_line(path, name):
    return line_of(Path(path).read_text(), f"  {name}: ")


@pytest.fixture
def out(tmp_path):
    path = tmp_path / "build/ota_bulk_stage1.sch"
    path.parent.mkdir()
    path.write_text(UNTOUCHED)
    return path


def fails(source, sizes, out):
    with pytest.raises(InputError) as caught:
        schematic.rewrite(source, sizes, out)
    assert out.read_text() == UNTOUCHED
    assert sorted(path.name for path in out.parent.iterdir()) == [out.name]
    return caught.value


def device_lines(netlist):
    return {words[0][1:]: words[1:] for words in map(str.split, netlist.splitlines()) if words and words[0].startswith("XM")}


# in step

def test_rewrite_of_the_committed_schematic_is_the_committed_schematic(out):
    schematic.rewrite(COMMITTED, SIZES, out)
    assert out.read_bytes() == COMMITTED.read_bytes()


def test_rewrite_of_the_committed_block_is_the_committed_block(out):
    schematic.rewrite(BLOCK, SIZES, out)
    assert out.read_bytes() == BLOCK.read_bytes()


@pytest.mark.parametrize("script, committed", [("draw_ota_bulk_stage1.py", COMMITTED), ("draw_ota_bulk.py", BLOCK)],
                         ids=["stage", "block"])
def test_drawing_script_types_out_the_committed_schematic(tmp_path, script, committed):
    specification = importlib.util.spec_from_file_location("draw", ROOT / "xschem" / script)
    draw = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(draw)
    assert draw.main(["--sizes", str(SIZES), "--out", str(tmp_path / "drawn.sch")]) == 0
    assert (tmp_path / "drawn.sch").read_bytes() == committed.read_bytes()


def test_rewrite_in_place_keeps_the_file(tmp_path):
    copy = tmp_path / "ota_bulk_stage1.sch"
    shutil.copy(COMMITTED, copy)
    schematic.rewrite(copy, SIZES, copy)
    assert copy.read_bytes() == COMMITTED.read_bytes()


@pytest.mark.parametrize("value, text", [(20.0, "20u"), (2.8, "2.8u"), (0.15, "0.15u"), (13.5, "13.5u"), (100.25, "100.25u")])
def test_lengths_are_written_as_xschem_shows_them(value, text):
    assert schematic.format_um(value) == text


# sizes reaching the output

def test_changed_sizes_reach_only_their_instances(tmp_path, out):
    schematic.rewrite(COMMITTED, STAND_IN, tmp_path / "stand_in.sch")
    schematic.rewrite(COMMITTED, CASES / "changed.sizes.yaml", out)
    before, after = (tmp_path / "stand_in.sch").read_text(), out.read_text()
    changed = [(line, new) for line, (old, new) in enumerate(zip(before.splitlines(), after.splitlines()), 1) if old != new]
    wanted = [(instance_line("M2A") + 2, "w=13.5u"), (instance_line("M2A") + 3, "ng=5")]
    wanted += [(instance_line(f"M3A{unit}") + 1, "l=2.5u") for unit in range(1, 5)]
    assert sorted(changed) == sorted(wanted)


def test_missing_attribute_is_added(tmp_path, out):
    # The schematic's cell is its file name, and the sizes file gives the stage's entries to that cell.
    source = tmp_path / "no_ng" / COMMITTED.name
    source.parent.mkdir()
    text = COMMITTED.read_text()
    start = text.index("{name=M2B\n")
    fingers = f"ng={schematic.sizes.read(SIZES)['M2B'].ng}\n"
    source.write_text(text[:start] + text[start:].replace(fingers, "", 1))
    schematic.rewrite(source, SIZES, out)
    assert out.read_text() == text[:start] + text[start:].replace(f"{fingers}m=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n",
                                                                  f"m=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n{fingers}", 1)


def test_capacitor_takes_w_and_l_and_no_fingers(tmp_path, out):
    sizes = tmp_path / "wide_cca.sizes.yaml"
    text = SIZES.read_text()
    assert text.count("CCA: {model: cap_cmim, w: 26, l: 26,") == 1
    sizes.write_text(text.replace("CCA: {model: cap_cmim, w: 26, l: 26,", "CCA: {model: cap_cmim, w: 30.0, l: 20.0,"))
    schematic.rewrite(BLOCK, sizes, out)
    capacitor = next(instance for instance in schematic.read_instances(out, out.read_text()) if instance.name == "CCA")
    assert {key: attribute.value for key, attribute in capacitor.attributes.items()} == {
        "name": "CCA", "model": "cap_cmim", "w": "30u", "l": "20u", "m": "1", "spiceprefix": "X"}


# cells

def test_stage_takes_only_its_own_entries():
    devices = schematic.sizes.read(SIZES)
    values, left_out = schematic.mos_values(COMMITTED, schematic.read_instances(COMMITTED, COMMITTED.read_text()), SIZES,
                                            devices)
    assert sorted(values) == sorted(DEVICES) and left_out == {}
    assert {"M4A", "CCA"} <= set(devices)


def test_entry_of_the_cell_without_instance_names_the_sizes_line(tmp_path, out):
    source = tmp_path / BLOCK.name
    source.write_text(re.sub(r"C \{sg13g2_pr/cap_cmim.sym\}[^{]*\{name=CCB\n[^}]*\}\n", "", BLOCK.read_text()))
    error = fails(source, SIZES, out)
    assert (error.path, error.line) == (str(SIZES), sizes_line(SIZES, "CCB"))
    assert f"CCB has no instance in {source}" in error.message


def test_instance_given_to_another_cell_names_that_cell(out):
    sizes = CASES / "m2a_block_cell.sizes.yaml"
    error = fails(COMMITTED, sizes, out)
    assert (error.path, error.line) == (str(COMMITTED), instance_line("M2A"))
    assert f"for cell ota_bulk_stage1; line {sizes_line(sizes, 'M2A')} gives it to cell ota_bulk" in error.message


def test_stage_entry_drawn_in_the_block_is_refused(tmp_path, out):
    source = tmp_path / BLOCK.name
    source.write_text(BLOCK.read_text().replace("{name=MT2\n", "{name=M2A\n", 1))
    error = fails(source, SIZES, out)
    assert (error.path, error.line) == (str(source), instance_line("MT2", BLOCK))
    assert "gives it to cell ota_bulk_stage1" in error.message


# instances against entries

@pytest.mark.parametrize("case, named, words", [
    ("no_m1b", ("schematic", "M1B"), ["M1B has no entry"]),
    ("extra_m9", ("sizes", "M9"), ["M9 has no instance"]),
    ("m3a_five_units", ("sizes", "M3A"), ["units: 5", "4 of them"]),
])
def test_instances_and_entries_that_do_not_pair_are_named(out, case, named, words):
    sizes = CASES / f"{case}.sizes.yaml"
    error = fails(COMMITTED, sizes, out)
    where, name = named
    place = (str(COMMITTED), instance_line(name)) if where == "schematic" else (str(sizes), sizes_line(sizes, name))
    assert (error.path, error.line) == place
    assert all(word in error.message for word in words), error.message


@pytest.mark.parametrize("case, kept, notes", [
    ("quarter", ["M3A", "M3B"], {"M3A": "1", "M3B": "1"}),
    ("m3a_three_units", ["M3A1", "M3A2", "M3A3", "M3B1", "M3B2", "M3B3", "M3B4"], {"M3A": "3"}),
])
def test_units_beyond_the_count_are_left_out(out, capsys, case, kept, notes):
    sizes = CASES / f"{case}.sizes.yaml"
    assert cli.main(["schematic", str(COMMITTED), "--sizes", str(sizes), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    wanted = {"1": "{0}2, {0}3 and {0}4 are left out and {0}1 is named {0}", "3": "{0}4 is left out"}
    assert printed == "".join(f"analogsizer schematic: {out}: {entry} has units: {units} in {sizes} line "
                              f"{sizes_line(sizes, entry)}, so {wanted[units].format(entry)}\n" for entry, units in notes.items())
    instances = schematic.read_instances(out, out.read_text())
    assert [instance.name for instance in instances if instance.name.startswith("M3")] == kept


def test_model_unlike_the_symbol_names_schematic_line(out):
    error = fails(COMMITTED, CASES / "m1a_nmos.sizes.yaml", out)
    assert (error.path, error.line) == (str(COMMITTED), instance_line("M1A") + 5)
    assert "sg13_lv_pmos" in error.message


def test_unit_named_like_a_single_device_has_no_entry(tmp_path, out):
    source = tmp_path / "renamed.sch"
    source.write_text(COMMITTED.read_text().replace("{name=M1B\n", "{name=M1B1\n"))
    error = fails(source, STAND_IN, out)
    assert (error.path, error.line) == (str(source), instance_line("M1B"))


def test_name_used_twice_names_the_second(tmp_path, out):
    source = tmp_path / "twice.sch"
    source.write_text(COMMITTED.read_text().replace("{name=M3B4\n", "{name=M3B3\n"))
    error = fails(source, STAND_IN, out)
    assert (error.path, error.line) == (str(source), max(instance_line("M3B3"), instance_line("M3B4")))


# bad files

WIRE = next(line for line in COMMITTED.read_text().splitlines() if line.startswith("N "))
GARBLES = [  # (line as committed, as garbled, words of the error)
    (WIRE, WIRE.replace(" {}", "").rsplit(" ", 1)[0] + " {}", "fields do not read"),
    (WIRE, WIRE.replace(" -", " 2x", 1), "is not a number"),
    (WIRE, WIRE + " 5", "fields do not read"),
    (WIRE, "wire" + WIRE[1:], "not an xschem record"),
    ("{name=M2A\n", "{name M2A\n", "cannot read the property"),
]


@pytest.mark.parametrize("old, new, words", GARBLES)
def test_garbled_schematic_line_is_named(tmp_path, out, old, new, words):
    text = COMMITTED.read_text()
    source = tmp_path / "garbled.sch"
    source.write_text(text.replace(old, new, 1))
    error = fails(source, STAND_IN, out)
    assert (error.path, error.line) == (str(source), line_of(text, old))
    assert words in error.message


def test_unclosed_brace_is_named(tmp_path, out):
    text = COMMITTED.read_text()
    last = text.rstrip("\n").rsplit("\n", 1)[1]
    source = tmp_path / "unclosed.sch"
    source.write_text(text.rstrip("\n")[:-1] + "\n")
    error = fails(source, STAND_IN, out)
    assert (error.path, error.line) == (str(source), line_of(text, last))
    assert "never closed" in error.message


def test_missing_schematic_fails(tmp_path, out):
    error = fails(tmp_path / "none.sch", STAND_IN, out)
    assert error.path == str(tmp_path / "none.sch")


def test_missing_sizes_file_fails(tmp_path, out):
    error = fails(COMMITTED, tmp_path / "none.sizes.yaml", out)
    assert error.path == str(tmp_path / "none.sizes.yaml")


def test_garbled_sizes_file_fails(out):
    sizes = CASES / "garbled.sizes.yaml"
    error = fails(COMMITTED, sizes, out)
    # YAML places a flow mapping left open at the end of the stream, the line after the last.
    assert (error.path, error.line) == (str(sizes), len(sizes.read_text().splitlines()) + 1)


def test_command_reports_file_and_line(out, capsys):
    assert cli.main(["schematic", str(COMMITTED), "--sizes", str(CASES / "no_m1b.sizes.yaml"), "--out", str(out)]) == 2
    assert f"{COMMITTED}:{instance_line('M1B')}: M1B has no entry" in capsys.readouterr().err
    assert out.read_text() == UNTOUCHED
    assert cli.main(["schematic", str(COMMITTED), "--sizes", str(SIZES), "--out", str(out)]) == 0
    assert out.read_bytes() == COMMITTED.read_bytes()


# netlist

def test_xschem_netlists_the_table(tmp_path, monkeypatch):
    """Netlists as the Makefile does, in a folder of its own and with an empty home."""
    run = tmp_path / "xschem"
    run.mkdir()
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    schematic.rewrite(COMMITTED, SIZES, run / "ota_bulk_stage1.sch")
    netlist = xschem.netlist(run / "ota_bulk_stage1.sch", tmp_path / "netlist/ota_bulk_stage1.spice").read_text()
    assert re.search(rf"^\.subckt ota_bulk_stage1 {PORTS}$", netlist, re.M)
    assert re.search(r"^\.ends$", netlist, re.M)
    assert f"** sch_path: {run / 'ota_bulk_stage1.sch'}" in netlist
    devices = schematic.sizes.read(SIZES)
    found = device_lines(netlist)
    assert sorted(found) == sorted(DEVICES)
    for name, (pins, model) in DEVICES.items():
        device = devices[name] if name in devices else devices[name[:-1]]
        assert found[name] == [*pins.split(), model, f"w={schematic.format_um(device.w)}",
                               f"l={schematic.format_um(device.l)}", f"ng={device.ng}", "m=1"]


def test_stage_drawn_with_one_unit_keeps_its_nodes(tmp_path, monkeypatch):
    """With one unit a side, the node wires must still reach the input pair's drains."""
    specification = importlib.util.spec_from_file_location("draw", ROOT / "xschem" / "draw_ota_bulk_stage1.py")
    draw = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(draw)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    drawn = tmp_path / "xschem" / "ota_bulk_stage1.sch"
    assert draw.main(["--sizes", str(CASES / "quarter.sizes.yaml"), "--out", str(drawn)]) == 0
    found = device_lines(xschem.netlist(drawn, tmp_path / "netlist" / "ota_bulk_stage1.spice").read_text())
    assert sorted(found) == ["M1A", "M1B", "M2A", "M2B", "M3A", "M3B"]
    assert found["M1A"][0] == "V1P" and found["M1B"][0] == "V1N"
    assert found["M3A"][:4] == ["V1P", "V1N", "VSS", "V1N"]
