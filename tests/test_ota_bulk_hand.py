import os
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from analogsizer.errors import InputError
from analogsizer.limits import Row
from analogsizer.ngspice import RunError, corner_lines, figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import ota_bulk_bias_loop as bias  # noqa: E402
import ota_bulk_hand as hand  # noqa: E402

SIZES_CASES = ROOT / "tests" / "cases" / "sizes"
BIASLOOP = ROOT / "benches" / "ota_bulk" / "biasloop.py"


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
    sizes.write_text(hand.SIZES.read_text().replace("M7A: {model: sg13_lv_pmos, w: 19.92", "M7A: {model: sg13_lv_pmos, w: 20.0")
                     .replace("M7B: {model: sg13_lv_pmos, w: 19.92", "M7B: {model: sg13_lv_pmos, w: 20.0"))
    netlist = hand.block_netlist(sizes, tmp_path / "build")
    assert netlist.parent == tmp_path / "build" / "netlist"
    assert "XM7A VOUTP VFP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 m=1" in netlist.read_text()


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
    with pytest.raises(InputError, match=r"0 nMOS with drain VBP and gate IBIAS \(MT3\)"):
        bias.broken_out(other, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


EXTRACTED = """* flat, renamed, lower case, ports over two lines
.subckt ota_bulk vdd vss vinp vinn voutp voutn vref vrefin
+ cmfb_out cmfb_in ibias
X0 vbn vbn vss vss sg13_lv_nmos w=1.4u l=10u
X1 vbp ibias vss vss sg13_lv_nmos w=0.15u l=10u
X2 ibias vbn vss vss sg13_lv_nmos w=1u l=10u
.ends
"""


def test_mt3_is_found_by_its_terminals(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    text = bias.broken_out(netlist, tmp_path / "out.spice").read_text()
    assert "+ cmfb_out cmfb_in ibias G3\n" in text
    assert "X1 vbp G3 vss vss sg13_lv_nmos w=0.15u l=10u\n" in text
    assert "X2 ibias vbn vss" in text


@pytest.mark.parametrize("change, words", [
    (("X0 vbn vbn", "X0 vbp ibias"), "2 nMOS with drain VBP and gate IBIAS"),
    (("+ cmfb_out cmfb_in ibias", "+ cmfb_in cmfb_out ibias"), "ota_bulk's ports are"),
    ((".subckt ota_bulk ", ".subckt ota_other "), "no subcircuit ota_bulk"),
    ((".ends", "*"), "has no .ends"),
])
def test_a_netlist_the_probe_cannot_break_is_refused(tmp_path, change, words):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED.replace(*change))
    with pytest.raises(InputError, match=words):
        bias.broken_out(netlist, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def run_command(tmp_path, netlist):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(corner_lines("tt", 27, cap="typ"))
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, str(BIASLOOP)], cwd=ROOT, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_the_command_bench_reads_the_probe(tmp_path):
    """signoff's command prints what the probe gives on the same netlist through run_bench."""
    result = run_command(tmp_path / "command", hand.NETLIST)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout, tmp_path, bias.FIGURES)
    netlist = bias.broken_out(hand.NETLIST, tmp_path / "ota_bulk_g3.spice")
    probe = figures(run_bench(bias.DECK, tmp_path / "probe", [netlist]), tmp_path, bias.FIGURES)
    assert printed == pytest.approx(probe, rel=1e-5)


def test_the_command_fails_without_signoff_or_a_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(BIASLOOP)], cwd=ROOT, env={"PATH": os.environ["PATH"]},
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 2 and "SIGNOFF_DIR is not set" in result.stderr
    result = run_command(tmp_path, tmp_path / "none.spice")
    assert result.returncode == 1 and "none.spice" in result.stderr and "phase_margin_deg" not in result.stdout


def test_the_planted_unstable_bias_loop_fails_the_row(tmp_path):
    """The fault's patch on a copy of the sizes file: CT at the least MIM size leaves the loop under 50 deg."""
    copy = tmp_path / "copy"
    (copy / "blocks").mkdir(parents=True)
    (copy / "blocks" / "ota_bulk.sizes.yaml").write_text(hand.SIZES.read_text())
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "unstable_bias_loop.patch")], cwd=copy,
                   check=True)
    netlist = hand.block_netlist(copy / "blocks" / "ota_bulk.sizes.yaml", tmp_path / "build")
    result = run_command(tmp_path / "command", netlist)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout, tmp_path, bias.FIGURES)["phase_margin_deg"] < 50


# the figures of doc/ota_bulk.md

NOTE = {  # corner: (gain dB, UGF kHz, PM deg, CM PM deg, supply uA, M10 share %), from the results table
    "tt_27": (73.44, 600.7, 85.51, 84.05, 9.79, 38.90),
    "ff_125": (62.44, 599.6, 85.51, 77.97, 13.13, 40.54),
    "ss_125": (67.21, 500.1, 85.78, 83.09, 11.67, 37.63),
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


# the offset's Pelgrom sum

OFFSET_SAMPLES = 40


def first_stage(gm2=10e-6, gm3=2.5e-6, units=4):
    """Operating points of the first stage's devices: 1 uS gm and 0.25 uS gmb for M1, M3's gm shared by its units."""
    table = {}
    for side in "ab":
        table[f"xdut.x1.xm1{side}"] = {"gm": 1e-6, "gmb": 0.25e-6}
        table[f"xdut.x1.xm2{side}"] = {"gm": gm2, "gmb": 0.0}
        for unit in range(1, units + 1):
            table[f"xdut.x1.xm3{side}{unit}"] = {"gm": gm3 / units, "gmb": 0.0}
    return table


def test_offset_sigma_by_hand():
    """M1 19.28/2 um, M2 2.64/10 um, M3 4 x 0.6/10 um: each side adds (gm/gmb1)^2 (AVT / sqrt(W L))^2."""
    sized = hand.sizes.read(hand.SIZES)
    s1, s2, s3 = 2.2e-3 / 38.56 ** 0.5, 3.9e-3 / 26.4 ** 0.5, 3.9e-3 / 24.0 ** 0.5
    expected = 1e3 * (2 * ((4 * s1) ** 2 + (40 * s2) ** 2 + (10 * s3) ** 2)) ** 0.5
    assert hand.offset_sigma_mv(first_stage(), sized) == pytest.approx(expected, rel=1e-9)


def test_a_missing_unit_of_m3_fails():
    table = first_stage()
    del table["xdut.x1.xm3b4"]
    with pytest.raises(RunError, match="M3B: 3 operating points for 4 units"):
        hand.offset_sigma_mv(table, hand.sizes.read(hand.SIZES))


@pytest.fixture(scope="module")
def offset_samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    return [figures(run_bench(hand.BENCHES / "offset.spice", folder / f"seed{seed:03d}", [hand.NETLIST], seed=seed),
                    folder, ("vos_mv",))["vos_mv"] for seed in range(1, OFFSET_SAMPLES + 1)]


def test_offset_sigma_against_the_samples(offset_samples, noted):
    """The plan's sum at tt and 27 C against the spread of 40 mismatch samples of the offset bench."""
    values, _ = noted["tt_27"]
    spread = statistics.stdev(offset_samples)
    assert values["offset_sigma_mv"] / 1.5 < spread < values["offset_sigma_mv"] * 1.5


def test_a_seed_repeats_its_sample(tmp_path, offset_samples):
    again = figures(run_bench(hand.BENCHES / "offset.spice", tmp_path, [hand.NETLIST], seed=2), tmp_path, ("vos_mv",))
    assert again["vos_mv"] == pytest.approx(offset_samples[1], abs=1e-6)
    assert offset_samples[0] != pytest.approx(offset_samples[1], abs=1e-3)
