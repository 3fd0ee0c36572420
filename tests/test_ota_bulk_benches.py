"""The loop, cmloop and op benches of ota_bulk on xschem's netlist, each against a second measurement at tt and 27 C."""

import re
import sys
from pathlib import Path

import pytest

from analogsizer.ngspice import RunError, figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ota_bulk"
CASES = ROOT / "tests" / "cases" / "ota_bulk"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk.spice"
sys.path.insert(0, str(ROOT / "sizing"))

import ota_bulk_hand as hand  # noqa: E402

IBIAS_UA = 0.5
VREF_V = 0.6
# pMOS whose sources are on VDD; every other device returns its current to VSS through one of these
SUPPLY_DEVICES = ("xdut.x1.xm1a", "xdut.x1.xm1b", "xdut.xm4a", "xdut.xm4b", "xdut.xm5a", "xdut.xm5b", "xdut.xm7a",
                  "xdut.xm7b", "xdut.xmc5", "xdut.xmt1", "xdut.xmt5")


def run(deck, folder, names, netlist=NETLIST):
    return figures(run_bench(deck, folder, [netlist]), folder, names)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run(BENCHES / "loop.spice", tmp_path_factory.mktemp("loop"),
               ("dc_gain_db", "ugf_khz", "phase_margin_deg", "vout_cm_v"))


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    return hand.run_corners(build=tmp_path_factory.mktemp("hand"), jobs=1, only=["tt_27"])["tt_27"]


def test_loop_gain_against_the_open_loop(tmp_path, loop):
    """The open loop closes the feedback network at DC through inductors and drives the inputs through capacitors."""
    open_loop = run(CASES / "open_loop.spice", tmp_path, ("open_dc_gain_db", "open_ugf_hz", "open_phase_at_ugf_deg"))
    assert loop["dc_gain_db"] == pytest.approx(open_loop["open_dc_gain_db"], abs=1.0)
    assert loop["ugf_khz"] == pytest.approx(open_loop["open_ugf_hz"] / 1e3, rel=0.1)
    assert loop["phase_margin_deg"] > 0
    assert loop["phase_margin_deg"] == pytest.approx(180 + open_loop["open_phase_at_ugf_deg"], abs=10)


def test_common_mode_loop_against_the_opened_loop(tmp_path):
    cmloop = run(BENCHES / "cmloop.spice", tmp_path / "probe", ("dc_gain_db", "ugf_khz", "phase_margin_deg"))
    opened = run(CASES / "open_cmloop.spice", tmp_path / "open", ("open_dc_gain_db", "open_ugf_hz", "open_phase_at_ugf_deg"))
    assert cmloop["dc_gain_db"] == pytest.approx(opened["open_dc_gain_db"], abs=1.0)
    assert cmloop["ugf_khz"] == pytest.approx(opened["open_ugf_hz"] / 1e3, rel=0.1)
    assert cmloop["phase_margin_deg"] > 0
    assert cmloop["phase_margin_deg"] == pytest.approx(180 + opened["open_phase_at_ugf_deg"], abs=10)


def test_supply_against_the_branch_currents(tmp_path, hand_run):
    op = run(BENCHES / "op.spice", tmp_path, ("supply_ua", "cm_error_mv"))
    _, devices = hand_run
    branches = IBIAS_UA + sum(devices[name]["id"] for name in SUPPLY_DEVICES) * 1e6
    assert op["supply_ua"] == pytest.approx(branches, rel=0.01)


def test_output_common_mode_against_the_loop_bench(tmp_path, loop):
    op = run(BENCHES / "op.spice", tmp_path, ("cm_error_mv", "vout_cm_v"))
    assert op["cm_error_mv"] == pytest.approx(1e3 * abs(loop["vout_cm_v"] - VREF_V), abs=0.05)


def test_m10_share_against_series_sources(tmp_path):
    """Zero-volt sources in series with the drains of M10A and M9A measure the currents that the bench reads from PSP."""
    text = NETLIST.read_text()
    text = re.sub(r"(?m)^XM10A V8P ", "VSENSE10 V8P V8P_M10A 0\nXM10A V8P_M10A ", text)
    text = re.sub(r"(?m)^XM9A VOUTP ", "VSENSE9 VOUTP VOUTP_M9A 0\nXM9A VOUTP_M9A ", text)
    sensed = tmp_path / "sensed.spice"
    sensed.write_text(text)
    deck = tmp_path / "op.spice"
    deck.write_text((BENCHES / "op.spice").read_text().replace(
        ".endc", "let sensed_share_pct = 100 * i(v.xdut.vsense10) / i(v.xdut.vsense9)\nprint sensed_share_pct\n.endc"))
    output = run_bench(deck, tmp_path / "run", [sensed])
    shares = [float(value) for value in hand.SHARE.findall(output)]
    sensed_share = figures(output, tmp_path, ("sensed_share_pct",))["sensed_share_pct"]
    assert len(shares) == 2
    assert shares[0] == pytest.approx(sensed_share, rel=0.005)


def test_stage_gains_against_the_operating_point(hand_run, loop):
    values, devices = hand_run
    conductance = (devices["xdut.xm4a"]["gm"] + devices["xdut.xm4a"]["gds"] + devices["xdut.xm5a"]["gds"]
                   + devices["xdut.xm6b"]["gds"] - devices["xdut.xm5b"]["gm"])
    assert values["k_low"] == pytest.approx(devices["xdut.xm6b"]["gm"] / conductance, rel=0.05)
    assert values["a1_db"] + values["a2_db"] == pytest.approx(loop["dc_gain_db"], abs=1.0)
    capacitance = devices["xdut.xm7a"]["cgg"] + devices["xdut.xm4a"]["cgg"] + devices["xdut.xm5b"]["cgg"]
    hand_pole_hz = conductance / (2 * 3.141592653589793 * capacitance)
    assert hand_pole_hz / 1.5 < values["vf_pole_hz"] < hand_pole_hz * 1.5


# a known loop, and runs that must fail

def stand_in(tmp_path, gain):
    """ota_bulk as a differential gain with one pole at 159 Hz (1 kohm, 1 uF) and 1 Mohm inputs, which load the
    output by a thousandth."""
    path = tmp_path / "ota_bulk.spice"
    path.write_text(".subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS\n"
                    f"EP NP VREF VINP VINN {gain / 2}\nEN NN VREF VINN VINP {gain / 2}\n"
                    "RP NP VOUTP 1k\nRN NN VOUTN 1k\nCP VOUTP VREF 1u\nCN VOUTN VREF 1u\n"
                    "RIP VINP VREF 1meg\nRIN VINN VREF 1meg\n"
                    "RC CMFB_OUT CMFB_IN 1k\nRCI CMFB_IN VSS 1meg\nRB IBIAS VSS 1meg\nRR VREFIN VSS 1meg\n.ends\n")
    return path


def test_loop_bench_reads_a_known_loop(tmp_path):
    """A gain of 100 with one pole at 159.2 Hz crosses unity at 15.9 kHz with 90 degrees of margin."""
    values = run(BENCHES / "loop.spice", tmp_path / "run", ("dc_gain_db", "ugf_khz", "phase_margin_deg"),
                 stand_in(tmp_path, 100))
    pole_hz = 1 / (2 * 3.141592653589793 * 1e3 * 1e-6)
    assert values["dc_gain_db"] == pytest.approx(40, abs=0.05)
    assert values["ugf_khz"] == pytest.approx(pole_hz * (100 ** 2 - 1) ** 0.5 / 1e3, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(90 + 0.57, abs=0.5)


def test_a_loop_that_never_crosses_unity_fails(tmp_path):
    with pytest.raises(RunError, match="ugf_hz"):
        run(BENCHES / "loop.spice", tmp_path / "run", ("dc_gain_db", "ugf_khz", "phase_margin_deg"),
            stand_in(tmp_path, 0.5))


@pytest.mark.parametrize("vos_mv", [5.0, -5.0])
def test_offset_bench_reads_the_input_that_balances_a_stand_in(tmp_path, vos_mv):
    """A source of vos_mv in series with VINP, at a gain of 1000, is balanced by -vos_mv across the inputs."""
    path = stand_in(tmp_path, 1000)
    path.write_text(path.read_text().replace("VREF VINP VINN", "VREF VINPX VINN").replace("VREF VINN VINP", "VREF VINN VINPX")
                    .replace(".ends", f"VOS VINPX VINP {vos_mv}m\n.ends"))
    values = run(BENCHES / "offset.spice", tmp_path / "run", ("vos_mv",), path)
    assert values["vos_mv"] == pytest.approx(-vos_mv * 1000 / 1001, rel=1e-3)


# every deck of benches/ota_bulk that instantiates the block, stage1.spice being the first stage's
BLOCK_DECKS = sorted(path.name for path in BENCHES.glob("*.spice")
                     if re.search(r"^x\S*\s.*\sota_bulk\s*$", path.read_text(), re.I | re.M))


def test_every_block_deck_is_listed():
    assert len(BLOCK_DECKS) == 13 and "biasloop.spice" in BLOCK_DECKS and "stage1.spice" not in BLOCK_DECKS


@pytest.mark.parametrize("deck", BLOCK_DECKS)
def test_a_netlist_without_the_block_fails(tmp_path, deck):
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.read_text().replace(".subckt ota_bulk ", ".subckt ota_other ", 1))
    with pytest.raises(RunError):
        run_bench(BENCHES / deck, tmp_path / "run", [other])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="no such cell netlist"):
        run_bench(BENCHES / "op.spice", tmp_path / "run", [tmp_path / "none.spice"])
