import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import output_gain  # noqa: E402
import stage1_hand as hand  # noqa: E402
import stage1_mismatch  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402

def sizes_text(m2="{model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8}",
               m3="{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4}", m3b=None):
    return (
        "devices:\n"
        "  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}\n"
        "  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}\n"
        f"  M2A: {m2}\n"
        f"  M2B: {m2}\n"
        f"  M3A: {m3}\n"
        f"  M3B: {m3b or m3}\n"
    )


def write(tmp_path, text):
    path = tmp_path / "stage1.sizes.yaml"
    path.write_text(text)
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "sizing" / "stage1_hand.py"), *map(str, arguments)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


# sizes checks

def test_committed_sizes_are_accepted():
    stage = hand.stage_sizes(hand.SIZES)
    assert stage["M3"].units == 4


def test_missing_pair_member_names_file_and_line():
    with pytest.raises(InputError, match=r"stage1_no_m3b\.sizes\.yaml:8: M3B is missing"):
        hand.stage_sizes(CASES / "stage1_no_m3b.sizes.yaml")


@pytest.mark.parametrize("width, good", [(0.30, True), (0.28, False)])
def test_finger_width_limit(tmp_path, width, good):
    # M3 unit of two fingers: 0.30 um gives the kit's 0.15 um fingers, 0.28 um gives 0.14 um
    path = write(tmp_path, sizes_text(m3=f"{{model: sg13_lv_nmos, w: {width}, l: 10.0, ng: 2, units: 4}}"))
    if good:
        assert hand.stage_sizes(path)["M3"].finger_w == pytest.approx(0.15)
    else:
        with pytest.raises(InputError, match=r":6: M3A: a finger of 0\.14 um is under the kit's 0\.15 um"):
            hand.stage_sizes(path)


@pytest.mark.parametrize("fingers, good", [(8, True), (7, False)])
def test_odd_finger_count_fails(tmp_path, fingers, good):
    path = write(tmp_path, sizes_text(m2=f"{{model: sg13_lv_nmos, w: 2.80, l: 10.0, ng: {fingers}}}"))
    if good:
        hand.stage_sizes(path)
    else:
        with pytest.raises(InputError, match=r":4: M2A: ng = 7 is odd"):
            hand.stage_sizes(path)


@pytest.mark.parametrize("changes, message", [
    ({"m3b": "{model: sg13_lv_nmos, w: 0.64, l: 10.0, ng: 2, units: 4}"}, r":7: M3B differs from M3A"),
    ({"m3": "{model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 5}"}, r":6: M3A: units = 5, the stage needs 1 to 4"),
    ({"m2": "{model: nokit_nmos, w: 2.72, l: 10.0, ng: 8}"}, r":4: M2A: unknown model 'nokit_nmos'"),
], ids=["asymmetric_pair", "unit_count", "wrong_kit"])
def test_a_stage_unlike_the_plan_fails(tmp_path, changes, message):
    path = write(tmp_path, sizes_text(**changes))
    with pytest.raises(InputError, match=message):
        hand.stage_sizes(path)


def test_garbled_sizes_fail(tmp_path):
    path = write(tmp_path, "devices:\n  M1A: {model: sg13_lv_pmos, w: 20.0\n")
    with pytest.raises(InputError, match="not YAML"):
        hand.stage_sizes(path)


# ngspice output parsing

GOOD_OUTPUT = "\n".join(f"{name} = 1.000000e-06" for name in hand.FIGURES)


def test_parse_reads_every_figure():
    assert hand.parse(GOOD_OUTPUT, "here")["margin_pct"] == 1e-6


def test_parse_takes_a_plot_prefix():
    assert hand.parse(GOOD_OUTPUT.replace("gdm =", "ac1.gdm ="), "here")["gdm"] == 1e-6


@pytest.mark.parametrize("output, message", [
    (GOOD_OUTPUT.replace("margin_pct = 1.000000e-06", ""), "printed no margin_pct"),
    (GOOD_OUTPUT.replace("margin_pct = 1.000000e-06", "margin_pct = nan"), "not a number: margin_pct"),
    (GOOD_OUTPUT + "\nError: no such vector gm3", "ngspice reported"),
    (GOOD_OUTPUT + "\ndoAnalyses: TRAN:  Timestep too small", "ngspice reported"),
    ("", "printed no v1"),
])
def test_parse_fails_on_bad_output(output, message):
    with pytest.raises(hand.RunError, match=message):
        hand.parse(output, "here")


# worst corner picks

@pytest.mark.parametrize("first, second", [(3.0, 8.0), (8.0, 3.0)])
def test_worst_picks_least_and_greatest_in_both_orders(first, second):
    results = {"tt_27": {"margin_pct": first}, "ss_m40": {"margin_pct": second}}
    least = "tt_27" if first < second else "ss_m40"
    greatest = "ss_m40" if least == "tt_27" else "tt_27"
    assert hand.worst(results, "margin_pct") == (least, min(first, second))
    assert hand.worst(results, "margin_pct", max) == (greatest, max(first, second))


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        hand.worst({}, "margin_pct")


@pytest.mark.parametrize("samples", [[4.0, 1.5, 6.0], [6.0, 4.0, 1.5], [1.5, 6.0, 4.0]])
def test_mismatch_spread_in_any_order(samples):
    figures = stage1_mismatch.spread(samples)
    assert figures["least"] == 1.5
    assert figures["mean"] == pytest.approx(23 / 6)
    assert figures["sigma"] == pytest.approx(math.sqrt(((4 - 23 / 6) ** 2 + (1.5 - 23 / 6) ** 2 + (6 - 23 / 6) ** 2) / 2))


# formulas by hand

def test_derived_margins_by_hand():
    values = {"gm2": 10e-6, "gmb2": 2e-6, "gm3": 9e-6, "gmb3": 1.8e-6, "gds1": 0.0, "gds2": 0.0, "gds3": 0.0,
              "gmb1": 3e-6, "gdm": 1.2e-6}
    figures = hand.derived(values)
    # the review's case: W3/W2 = 0.9 and gmb/gm = 0.2
    assert figures["margin_op_pct"] == pytest.approx(10.0)
    assert figures["g1_plan"] == pytest.approx(-0.8e-6)
    assert figures["a1_db"] == pytest.approx(20 * math.log10(2.5))


def test_pelgrom_sigma_by_hand():
    stage = hand.stage_sizes(hand.SIZES)
    values = {"margin_pct": 10.0, "gm2": 20e-6, "i2": 1e-6}
    s2 = 3.9e-3 / math.sqrt(2.64 * 10)
    s3 = 3.9e-3 / math.sqrt(4 * 0.6 * 10)
    expected = 100 * 0.9 * 20 * math.hypot(s2, s3) / math.sqrt(2)
    assert stage1_mismatch.pelgrom_sigma_pct(values, stage) == pytest.approx(expected)


def test_output_stage_gain_by_hand():
    values = {}
    for length in output_gain.LENGTHS:
        values.update({f"ids_n{length}": 2.5e-6, f"gm_n{length}": 40e-6, f"gds_n{length}": 1e-6,
                       f"ids_p{length}": 2.5e-6, f"gm_p{length}": 30e-6, f"gds_p{length}": 0.1e-6})
    row = output_gain.output_stage(values, 3.0)[10]
    assert row["a2_short_db"] == pytest.approx(20 * math.log10(80))
    assert row["a2_db"] == pytest.approx(20 * math.log10(130 / 1.1))


# runner, end to end

def test_runner_fails_without_sizes_file(tmp_path):
    result = run_script("--sizes", tmp_path / "none.sizes.yaml", "--build", tmp_path / "build")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "none.sizes.yaml: no such sizes file" in result.stderr


def test_runner_fails_when_ngspice_fails(tmp_path):
    result = run_script("--deck", CASES / "stage1_broken.spice", "--corners", "tt_27,ss_m40",
                        "--build", tmp_path / "build", "--jobs", "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unknown subckt" in result.stderr


def test_run_folder_has_single_thread_spiceinit(tmp_path):
    hand.run_corners(build=tmp_path, jobs=1, only=["tt_27"])
    init = (tmp_path / "tt_27" / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert "psp103.osdi" in init


# one netlist: the stage as xschem writes it

def test_hand_run_instantiates_xschems_netlist(tmp_path):
    hand.run_corners(build=tmp_path, jobs=1, only=["tt_27"])
    folder = tmp_path / "tt_27"
    assert (folder / "ota_bulk_stage1.spice").read_bytes() == hand.NETLIST.read_bytes()
    deck = (folder / hand.DECK.name).read_text()
    assert [line.split()[0] for line in deck.splitlines() if re.search(r"\bsg13_lv_[np]mos\b", line) and line[0] == "X"] == ["XMR"]
    assert re.search(r"^XDUT vdd 0 vbp vinp vinn v1p v1n ota_bulk_stage1$", deck, re.M)


def test_other_sizes_are_netlisted_by_xschem(tmp_path):
    path = write(tmp_path, sizes_text(m3="{model: sg13_lv_nmos, w: 0.64, l: 10.0, ng: 2, units: 4}"))
    hand.run_corners(path, build=tmp_path / "runs", jobs=1, only=["tt_27"])
    netlist = (tmp_path / "runs/tt_27/ota_bulk_stage1.spice").read_text()
    assert netlist == (tmp_path / "runs/netlist/ota_bulk_stage1.spice").read_text()
    assert netlist.startswith(f"** sch_path: {tmp_path / 'runs/xschem/ota_bulk_stage1.sch'}\n")
    assert len(re.findall(r"^XM3[AB]\d .* sg13_lv_nmos w=0.64u l=10u ng=2 m=1$", netlist, re.M)) == 8


def test_a_netlist_older_than_the_sizes_fails(tmp_path, monkeypatch):
    stale = tmp_path / "ota_bulk_stage1.spice"
    text = hand.NETLIST.read_text()
    assert "w=2.64u" in text
    stale.write_text(text.replace("w=2.64u", "w=12u", 1))
    monkeypatch.setattr(hand, "NETLIST", stale)
    with pytest.raises(InputError, match=r"ota_bulk_stage1\.spice:\d+: M2A is not as .* older than the sizes"):
        hand.run_corners(build=tmp_path / "runs", jobs=1, only=["tt_27"])
    assert not (tmp_path / "runs").exists()


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(hand, "NETLIST", tmp_path / "none.spice")
    with pytest.raises(InputError, match="no such netlist; make netlists writes it"):
        hand.run_corners(build=tmp_path / "runs", jobs=1, only=["tt_27"])


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return hand.run_corners(build=tmp_path_factory.mktemp("stage1"), jobs=3, only=["tt_27", "ss_m40", "ff_125"])


@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_125"])
def test_ac_margin_matches_operating_point(committed, corner):
    figures = committed[corner]
    assert abs(figures["v1_split"]) < 1e-9
    assert figures["margin_op_pct"] == pytest.approx(figures["margin_pct"], rel=0.02)


def test_plan_formula_without_gmb2_disagrees(committed):
    # tt 27 C: the AC run gives about +10 %, the formula without gmb2 about -4 %
    figures = committed["tt_27"]
    assert abs(figures["margin_plan_pct"] - figures["margin_pct"]) > 10
    assert figures["margin_plan_pct"] < 0 < figures["margin_pct"]


def test_bulk_gain_matches_gmb1_over_gdm(committed):
    figures = committed["tt_27"]
    assert abs(figures["a1_ac"]) == pytest.approx(abs(figures["a1"]), rel=0.02)


# margin_pct and A1 (dB) as doc/ota_bulk_stage1.md gives them for the committed sizes
NOTE = {"tt_27": (11.70, 13.74), "ss_m40": (12.75, 12.21), "ff_125": (20.55, 10.19)}


@pytest.mark.parametrize("corner", NOTE)
def test_figures_are_the_stage_notes(committed, corner):
    margin, gain = NOTE[corner]
    assert committed[corner]["margin_pct"] == pytest.approx(margin, abs=0.01)
    assert committed[corner]["a1_db"] == pytest.approx(gain, abs=0.01)
