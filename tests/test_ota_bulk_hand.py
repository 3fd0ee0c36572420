import subprocess
import sys
from pathlib import Path

import pytest

from analogsizer.errors import InputError
from analogsizer.limits import Row
from analogsizer.ngspice import RunError, figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import ota_bulk_bias_loop as bias  # noqa: E402
import ota_bulk_hand as hand  # noqa: E402

SIZES_CASES = ROOT / "tests" / "cases" / "sizes"


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / "ota_bulk_hand.py"), *map(str, arguments)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


# the block's netlist

def test_every_transistor_of_the_block_is_found():
    paths = hand.device_paths(hand.NETLIST)
    assert len(paths["sg13_lv_nmos"]) == 22 and len(paths["sg13_lv_pmos"]) == 14
    assert "xdut.x1.xm3b4" in paths["sg13_lv_nmos"] and "xdut.xmt5" in paths["sg13_lv_pmos"]
    assert "xdut.xcca" not in paths["sg13_lv_nmos"] + paths["sg13_lv_pmos"]


def test_a_netlist_without_the_block_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(hand.NETLIST.read_text().replace(".subckt ota_bulk ", ".subckt ota_other ", 1))
    with pytest.raises(InputError, match="no subcircuit ota_bulk"):
        hand.device_paths(other)


def test_other_sizes_are_netlisted_by_xschem(tmp_path):
    sizes = tmp_path / "wider.sizes.yaml"
    sizes.write_text(hand.SIZES.read_text().replace("M7A: {model: sg13_lv_pmos, w: 21.0", "M7A: {model: sg13_lv_pmos, w: 22.0")
                     .replace("M7B: {model: sg13_lv_pmos, w: 21.0", "M7B: {model: sg13_lv_pmos, w: 22.0"))
    netlist = hand.block_netlist(sizes, tmp_path / "build")
    assert netlist.parent == tmp_path / "build" / "netlist"
    assert "XM7A VOUTP VFP VDD VDD sg13_lv_pmos w=22u l=1u ng=5 m=1" in netlist.read_text()


def test_the_committed_sizes_need_the_made_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "NETLIST", tmp_path / "ota_bulk.spice")
    with pytest.raises(InputError, match="no such netlist; make netlists writes it"):
        hand.block_netlist(hand.SIZES, tmp_path / "build")


# bad input

@pytest.mark.parametrize("option, path, place, words", [
    ("--sizes", SIZES_CASES / "unit_key.sizes.yaml", ":8:", "M3A: unknown key 'unit'"),
    ("--sizes", SIZES_CASES / "latin1.sizes.yaml", ":6:", "not UTF-8 text"),
    ("--limits", ROOT / "tests" / "cases" / "ota_bulk" / "no_such.limits.toml", ":", "no such limits file"),
])
def test_bad_input_exits_2_and_runs_nothing(tmp_path, option, path, place, words):
    result = run_script(option, path, "--build", tmp_path / "runs", "--corners", "tt_27")
    assert result.returncode == 2
    assert f"{path}{place}" in result.stderr and words in result.stderr
    assert "Traceback" not in result.stderr and result.stdout == ""
    assert not (tmp_path / "runs").exists()


def test_an_unknown_corner_is_named(tmp_path):
    result = run_script("--build", tmp_path / "runs", "--corners", "tt_27,hot")
    assert result.returncode == 2 and "no corner hot" in result.stderr


# worst figures against the rows

def results(*values):
    return {f"c{number}": {"loop.dc_gain_db": value} for number, value in enumerate(values)}


@pytest.mark.parametrize("values, corner", [((58.0, 54.9), "c1"), ((54.9, 58.0), "c0")])
def test_the_least_figure_is_judged_in_either_order(values, corner):
    [line] = hand.verdicts(results(*values), [Row("dc_gain", "loop.dc_gain_db", 55, None, "dB", False)])
    assert f"at {corner}" in line and "54.900" in line and line.endswith("not met (binding)")


@pytest.mark.parametrize("value, word", [(55.0, "met"), (54.99, "not met")])
def test_a_minimum_just_past_its_limit(value, word):
    [line] = hand.verdicts(results(60.0, value), [Row("dc_gain", "loop.dc_gain_db", 55, None, "dB", False)])
    assert line.endswith(f": {word} (binding)")


@pytest.mark.parametrize("values, worst_value", [((14.0, 15.01), "15.010"), ((15.01, 14.0), "15.010"), ((15.0, 9.0), "15.000")])
def test_the_greatest_figure_is_judged_against_a_maximum(values, worst_value):
    rows = [Row("supply_current", "op.supply_ua", None, 15, "uA", False)]
    [line] = hand.verdicts({f"c{n}": {"op.supply_ua": value} for n, value in enumerate(values)}, rows)
    assert worst_value in line
    assert line.endswith("not met (binding)" if worst_value == "15.010" else ": met (binding)")


def test_rows_of_other_benches_are_left_out():
    assert hand.verdicts(results(60.0), [Row("offset", "offset.vos_mv", -20, 20, "mV", False)]) == []


# the bias loop

def test_bias_loop_against_the_opened_loop(tmp_path):
    netlist = bias.broken_out(hand.NETLIST, tmp_path / "ota_bulk_g3.spice")
    probe = figures(run_bench(bias.DECK, tmp_path / "probe", [netlist]), tmp_path, bias.FIGURES)
    opened = figures(run_bench(ROOT / "tests" / "cases" / "ota_bulk" / "open_bias_loop.spice", tmp_path / "open", [netlist]),
                     tmp_path, ("open_dc_gain_db", "open_ugf_hz", "open_phase_at_ugf_deg"))
    assert probe["dc_gain_db"] == pytest.approx(opened["open_dc_gain_db"], abs=1.0)
    assert probe["ugf_khz"] == pytest.approx(opened["open_ugf_hz"] / 1e3, rel=0.1)
    assert probe["phase_margin_deg"] > 0
    assert probe["phase_margin_deg"] == pytest.approx(180 + opened["open_phase_at_ugf_deg"], abs=10)


def test_a_netlist_without_mt3_on_ibias_is_refused(tmp_path):
    other = tmp_path / "ota_bulk.spice"
    other.write_text(hand.NETLIST.read_text().replace("XMT3 VBP IBIAS ", "XMT3 VBP VBN ", 1))
    with pytest.raises(InputError, match="no single MT3"):
        bias.broken_out(other, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


# the figures of doc/ota_bulk.md

NOTE = {  # corner: (gain dB, UGF kHz, PM deg, CM PM deg, supply uA, M10 share %), from the results table
    "tt_27": (75.39, 602.8, 85.67, 82.28, 10.20, 32.57),
    "ff_125": (60.91, 601.0, 85.27, 77.52, 12.77, 36.71),
    "ss_125": (68.49, 507.5, 86.23, 77.34, 13.40, 31.80),
}


@pytest.fixture(scope="module")
def noted(tmp_path_factory):
    return hand.run_corners(build=tmp_path_factory.mktemp("noted"), jobs=3, only=list(NOTE))


@pytest.mark.parametrize("corner", NOTE)
def test_hand_run_prints_the_figures_of_the_note(noted, corner):
    values, _ = noted[corner]
    gain, ugf, margin, cm_margin, supply, share = NOTE[corner]
    assert values["loop.dc_gain_db"] == pytest.approx(gain, abs=0.01)
    assert values["loop.ugf_khz"] == pytest.approx(ugf, abs=0.1)
    assert values["loop.phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert values["cmloop.phase_margin_deg"] == pytest.approx(cm_margin, abs=0.01)
    assert values["op.supply_ua"] == pytest.approx(supply, abs=0.01)
    assert values["op.m10_share_pct"] == pytest.approx(share, abs=0.01)


# the op bench's two sides and the device table

@pytest.mark.parametrize("first, second", [(31.2, 28.4), (28.4, 31.2)])
def test_the_lesser_side_is_the_share(tmp_path, first, second):
    shares = hand.share_figures(f"m10_share_pct = {first}\nm10_share_pct = {second}\n", tmp_path)
    assert shares["op.m10_share_pct"] == 28.4
    assert (shares["op.m10_share_a_pct"], shares["op.m10_share_b_pct"]) == (first, second)


@pytest.mark.parametrize("text", ["m10_share_pct = 31.2\n", "m10_share_pct = 31.2\nm10_share_pct = 1\nm10_share_pct = 2\n"])
def test_a_share_count_other_than_two_fails(tmp_path, text):
    with pytest.raises(RunError, match="m10_share_pct values, not 2"):
        hand.share_figures(text, tmp_path)


def test_a_device_left_out_of_the_table_fails(tmp_path):
    line = "device xdut.xm7a id 1e-6 gm 2e-5 gmb 4e-6 gds 1e-7 vgs 0.36 vds 0.6 vdss 0.11 cgg 1e-13\n"
    paths = {"sg13_lv_pmos": ["xdut.xm7a", "xdut.xm7b"], "sg13_lv_nmos": []}
    with pytest.raises(RunError, match="no operating point of xdut.xm7b"):
        hand.device_figures(line, tmp_path, paths)
    assert hand.device_figures(line, tmp_path, {"sg13_lv_pmos": ["xdut.xm7a"]})["xdut.xm7a"]["gm"] == 2e-5
