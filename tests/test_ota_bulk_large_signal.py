"""The settle, swing and dcsweep benches of ota_bulk on stand-in cells, and on xschem's netlist at tt and 27 C."""

import math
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

VDD_V = 1.2
CC_F = 1.02e-12  # CCA and CCB at the typical MIM corner
STEP_V = 0.4
BAND_V = 4e-3
FLOOR_DB = 55
PORTS = "VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS"
# the ports that a stand-in does not use, each given a DC path
IDLE = ("RC CMFB_OUT CMFB_IN 1k\nRCO CMFB_OUT VSS 1meg\nRCI CMFB_IN VSS 1meg\nRB IBIAS VSS 1meg\n"
        "RR VREFIN VSS 1meg\n")
SETTLE = ("t_settle_us",)
SWING = ("high_headroom_mv", "low_headroom_mv", "stage1_span_mv")
DCSWEEP = ("icm_low_v", "icm_low_shift_v", "icm_low_at_end", "icm_high_v", "icm_high_shift_v", "icm_high_at_end")


def run(deck, folder, names, netlist=NETLIST, params=None):
    return figures(run_bench(deck, folder, [netlist], params=params), folder, names)


def cell(tmp_path, body):
    path = tmp_path / "ota_bulk.spice"
    path.write_text(f".subckt ota_bulk {PORTS}\n{body}{IDLE}.ends\n")
    return path


@pytest.fixture(scope="module")
def settle(tmp_path_factory):
    return run(BENCHES / "settle.spice", tmp_path_factory.mktemp("settle"), SETTLE)


@pytest.fixture(scope="module")
def swing(tmp_path_factory):
    return run(BENCHES / "swing.spice", tmp_path_factory.mktemp("swing"), SWING)


@pytest.fixture(scope="module")
def dcsweep(tmp_path_factory):
    return run(BENCHES / "dcsweep.spice", tmp_path_factory.mktemp("dcsweep"), DCSWEEP)


# settle

def two_poles(tmp_path, gain, tau):
    """A differential gain with two equal poles at 1 / (2 pi tau), each 100 ohm on a capacitor, with a buffer
    between them."""
    capacitance = tau / 100
    return cell(tmp_path, f"EP AP VREF VINP VINN {gain / 2}\nEN AN VREF VINN VINP {gain / 2}\n"
                          f"RAP AP BP 100\nRAN AN BN 100\nCBP BP VREF {capacitance}\nCBN BN VREF {capacitance}\n"
                          "EBP DP VREF BP VREF 1\nEBN DN VREF BN VREF 1\n"
                          f"RDP DP VOUTP 100\nRDN DN VOUTN 100\nCOP VOUTP VREF {capacitance}\n"
                          f"CON VOUTN VREF {capacitance}\nRIP VINP VREF 1meg\nRIN VINN VREF 1meg\n")


def last_outside(gain, tau, window=10e-6):
    """The last time that the unity-feedback step response of two_poles is more than BAND_V from its end."""
    final = STEP_V * gain / (1 + gain)
    natural = math.sqrt(1 + gain) / tau
    damping = 1 / math.sqrt(1 + gain)
    ringing = natural * math.sqrt(1 - damping ** 2)

    def distance(time):
        return abs(final * math.exp(-damping * natural * time)
                   * (math.cos(ringing * time) + damping / math.sqrt(1 - damping ** 2) * math.sin(ringing * time)))

    steps = 200000
    for number in range(steps, 0, -1):
        time = window * number / steps
        if distance(time) > BAND_V:
            return time
    return 0.0


def test_settle_reads_a_ringing_loop(tmp_path):
    """A gain of 24 on two 0.3 us poles rings with a damping of 0.2, so the band is left and entered again many
    times. The bench must give the last exit, 0.5 ns later for the step's 1 ns ramp."""
    values = run(BENCHES / "settle.spice", tmp_path / "run", SETTLE, two_poles(tmp_path, 24, 0.3e-6))
    expected_us = 1e6 * last_outside(24, 0.3e-6) + 0.0005
    assert 1.0 < expected_us < 2.0
    assert values["t_settle_us"] == pytest.approx(expected_us, abs=0.01)


@pytest.mark.parametrize("tau, settles", [(1.6e-6, True), (1.68e-6, False)])
def test_settle_needs_the_last_quarter_of_the_window_inside_the_band(tmp_path, tau, settles):
    """The same ringing loop scaled in time, so that it settles 7.31 us or 7.68 us after the step, either side of
    three quarters of the 10 us window."""
    expected_us = 1e6 * last_outside(24, tau) + 0.0005
    assert (expected_us < 7.5) == settles
    if settles:
        values = run(BENCHES / "settle.spice", tmp_path / "run", SETTLE, two_poles(tmp_path, 24, tau))
        assert values["t_settle_us"] == pytest.approx(expected_us, abs=0.02)
    else:
        with pytest.raises(RunError, match="t_settle_us"):
            run(BENCHES / "settle.spice", tmp_path / "run", SETTLE, two_poles(tmp_path, 24, tau))


@pytest.mark.parametrize("gain, tau", [(1e4, 10e-6), (1, 20e-6), (0, 1e-6)],
                         ids=["rings_past_the_window", "creeps", "never_moves"])
def test_settle_prints_nothing_for_a_step_that_does_not_settle(tmp_path, gain, tau):
    with pytest.raises(RunError, match="settled_at|t_settle_us"):
        run(BENCHES / "settle.spice", tmp_path / "run", SETTLE, two_poles(tmp_path, gain, tau))


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    return hand.run_corners(build=tmp_path_factory.mktemp("hand"), jobs=1, only=["tt_27"])["tt_27"]


def test_settling_against_slew_rate_and_loop_speed(tmp_path, settle, hand_run):
    """With no tail, the step cuts one M1 off, and that side's Miller capacitor is charged by no more than
    M1's quiescent current, so each output slews at I1 / Cc at most and the differential output at 2 I1 / Cc.
    The step also lifts the output common mode, because the CMFB follows the lower output, and the input
    common mode with it, which cuts M1's current and slows the loop. So we take the loop bench's crossover at
    rest and with its probe sources at the step's final values, and settle linearly on the mean of the two time
    constants once the step is within slew rate times the time constant at rest. Within 25 %."""
    ugf_rest_hz = 1e3 * run(BENCHES / "loop.spice", tmp_path / "rest", ("ugf_khz",))["ugf_khz"]
    text = (BENCHES / "loop.spice").read_text()
    stepped = text.replace("VTP inn fp dc 0 ", f"VTP inn fp dc {-STEP_V / 2} ").replace(
        "VTN inp fn dc 0 ", f"VTN inp fn dc {STEP_V / 2} ")
    assert stepped.count(f"dc {STEP_V / 2} ") == 1 and stepped.count(f"dc {-STEP_V / 2} ") == 1
    deck = tmp_path / "loop.spice"
    deck.write_text(stepped)
    ugf_end_hz = 1e3 * run(deck, tmp_path / "end", ("ugf_khz",))["ugf_khz"]
    assert ugf_end_hz < ugf_rest_hz

    _, devices = hand_run
    slew = 2 * devices["xdut.x1.xm1a"]["id"] / CC_F
    tau_rest = 1 / (2 * math.pi * ugf_rest_hz)
    tau_mean = (tau_rest + 1 / (2 * math.pi * ugf_end_hz)) / 2
    linear_v = min(STEP_V, slew * tau_rest)
    hand_us = 1e6 * ((STEP_V - linear_v) / slew + tau_mean * math.log(linear_v / BAND_V))
    assert settle["t_settle_us"] == pytest.approx(hand_us, rel=0.25)


# swing

def tanh_cell(tmp_path, high, low, gain=5000):
    """VOUTP = VREF + high tanh(gain x / high) for x = VINP - VINN above zero and low tanh(gain x / low) below,
    so the gain peaks at x = 0 and falls to half where tanh = 1/sqrt(2). V1P - V1N is 2x."""
    difference = "(v(VINP) - v(VINN))"
    return cell(tmp_path, f"BP VOUTP VREF v = {difference} > 0 ? {high} * tanh({gain / high} * {difference}) "
                          f": {low} * tanh({gain / low} * {difference})\n"
                          "EON VOUTN VREF VREF VOUTP 1\nEV1P V1P VSS VINP VINN 1\nEV1N V1N VSS VINN VINP 1\n")


@pytest.mark.parametrize("high, low", [(0.5, 0.3), (0.3, 0.5)])
def test_swing_reads_a_known_transfer(tmp_path, high, low):
    """Levels 0.6 V plus and minus the amplitude over sqrt(2), in both orders of the two amplitudes."""
    values = run(BENCHES / "swing.spice", tmp_path / "run", SWING, tanh_cell(tmp_path, high, low))
    assert values["high_headroom_mv"] == pytest.approx(1e3 * (VDD_V / 2 - high / math.sqrt(2)), abs=0.5)
    assert values["low_headroom_mv"] == pytest.approx(1e3 * (VDD_V / 2 - low / math.sqrt(2)), abs=0.5)
    inputs_mv = (high + low) / 5000 * math.atanh(1 / math.sqrt(2)) * 1e3
    assert values["stage1_span_mv"] == pytest.approx(2 * inputs_mv, rel=0.02)


def test_a_transfer_that_never_saturates_fails(tmp_path):
    """A gain of 100 over the whole sweep never falls to half its peak."""
    linear = cell(tmp_path, "EP VOUTP VREF VINP VINN 100\nEON VOUTN VREF VREF VOUTP 1\n"
                            "EV1P V1P VSS VINP VINN 1\nEV1N V1N VSS VINN VINP 1\n")
    with pytest.raises(RunError, match="measure"):
        run(BENCHES / "swing.spice", tmp_path / "run", SWING, linear)


def test_swing_against_the_ac_gain(tmp_path, swing):
    """The .ac gain on a 5 uV grid, its half-peak levels interpolated, within 1 mV. The first stage moves only
    millivolts between them."""
    output = run_bench(CASES / "swing_ac.spice", tmp_path / "run", [NETLIST])
    grid = [tuple(float(word) for word in line.split()[1:]) for line in output.splitlines()
            if line.startswith("grid ")]
    assert len(grid) == 121 and all(math.isfinite(value) for row in grid for value in row)
    top = max(range(len(grid)), key=lambda index: grid[index][2])
    half = grid[top][2] / 2

    def level(rows):
        for (_, level_a, gain_a), (_, level_b, gain_b) in zip(rows, rows[1:]):
            if gain_b < half <= gain_a:
                return level_a + (half - gain_a) / (gain_b - gain_a) * (level_b - level_a)
        raise AssertionError("the .ac gain does not fall to half its peak on the grid")

    assert swing["high_headroom_mv"] == pytest.approx(1e3 * (VDD_V - level(grid[top:])), abs=1.0)
    assert swing["low_headroom_mv"] == pytest.approx(1e3 * level(grid[top::-1]), abs=1.0)
    assert 0 < swing["stage1_span_mv"] < 10


# dcsweep

def gain_cell(tmp_path, profile, pull=0):
    """A differential gain whose value in dB is profile, an expression of the input common mode c, with 1 ohm
    outputs and 1 Mohm inputs. The outputs sit at VREF, so the input common mode is VREF plus the shift, unless
    pull moves their common mode against the input's by pull times its distance from 0.9 V."""
    common = "((v(VINP) + v(VINN)) / 2)"
    decibels = re.sub(r"\bc\b", common, profile)
    gain = f"pow(10, ({decibels}) / 20)"
    drift = f"{pull} * ({common} - 0.9)"
    return cell(tmp_path, f"BP AP VREF v = 0.5 * {gain} * (v(VINP) - v(VINN)) - {drift}\n"
                          f"BN AN VREF v = 0.5 * {gain} * (v(VINN) - v(VINP)) - {drift}\n"
                          "RP AP VOUTP 1\nRN AN VOUTN 1\nRIP VINP VREF 1meg\nRIN VINN VREF 1meg\n")


def plateau(level):
    """65 dB from 0.4975 to 1.1025 V, level from 0.3 V to there and from there to 1.1525 V, 40 dB outside."""
    return (f"(c < 0.3 ? 40 : (c < 0.4975 ? {level} : (c < 1.1025 ? 65 : (c < 1.1525 ? {level} : 40))))")


@pytest.mark.parametrize("profile, low, high, tolerance", [
    ("65 - 100 * max(0, 0.7 - c) - 200 * max(0, c - 1)", 0.6, 1.05, 0.001),
    ("65 - 100 * max(0, 0.85 - c) - 200 * max(0, c - 1.1)", 0.75, 1.15, 0.001),
    (plateau(55.1), 0.3, 1.1525, 0.006),
    (plateau(54.9), 0.4975, 1.1025, 0.006),
    ("(c > 0.45 && c < 0.5) ? 50 : (c < 0.2 ? 40 : 65)", 0.5, 1.2, 0.006),
], ids=["low_edge_farther", "high_edge_farther", "55.1_dB_holds", "54.9_dB_fails", "dip_below_the_range"])
def test_dcsweep_reads_known_edges(tmp_path, profile, low, high, tolerance):
    values = run(BENCHES / "dcsweep.spice", tmp_path / "run", DCSWEEP, gain_cell(tmp_path, profile))
    assert values["icm_low_v"] == pytest.approx(low, abs=tolerance)
    assert values["icm_high_v"] == pytest.approx(high, abs=tolerance)
    assert values["icm_low_at_end"] == 0
    assert values["icm_high_at_end"] == (1 if high == VDD_V else 0)


def test_a_range_to_both_ends_is_flagged(tmp_path):
    """65 dB everywhere: each edge is the sweep's end, flagged, with a note, at a shift of 0.6 V either way."""
    output = run_bench(BENCHES / "dcsweep.spice", tmp_path / "run", [gain_cell(tmp_path, "65")])
    values = figures(output, tmp_path, DCSWEEP)
    assert values["icm_low_v"] == 0 and values["icm_low_at_end"] == 1
    assert values["icm_high_v"] == VDD_V and values["icm_high_at_end"] == 1
    assert values["icm_low_shift_v"] == pytest.approx(-0.6, abs=0.001)
    assert values["icm_high_shift_v"] == pytest.approx(0.6, abs=0.001)
    assert output.count("to the end of the sweep") == 2


def test_a_gain_under_the_floor_at_the_start_fails(tmp_path):
    with pytest.raises(RunError, match="icm_low_v"):
        run(BENCHES / "dcsweep.spice", tmp_path / "run", DCSWEEP, gain_cell(tmp_path, "54.9"))


def test_a_walk_that_meets_no_edge_stops_and_says_where(tmp_path):
    """An output common mode that pulls the input's back to 0.9 V: the input common mode moves 1 mV for each
    volt of shift, and the walk gives up after 1.5 V of shift."""
    output = run_bench(BENCHES / "dcsweep.spice", tmp_path / "run", [gain_cell(tmp_path, "65", pull=1000)])
    assert "no edge after a shift of -1.2 V" in output and "no edge after a shift of 1.8 V" in output
    with pytest.raises(RunError, match="icm_low_v"):
        figures(output, tmp_path, DCSWEEP)


def test_low_edge_against_the_loop_bench(tmp_path, dcsweep):
    """The loop bench 10 mV of shift either side of the edge: 55 dB between the two, interpolated in the input
    common mode (its output common mode plus the shift), within 2 mV."""
    points = []
    for offset in (0.01, -0.01):
        shift = dcsweep["icm_low_shift_v"] + offset
        loop = run(BENCHES / "loop.spice", tmp_path / f"shift{offset:+}", ("dc_gain_db", "vout_cm_v"),
                   params={"shift": shift})
        points.append((loop["vout_cm_v"] + shift, loop["dc_gain_db"]))
    (inside_v, inside_db), (outside_v, outside_db) = points
    assert outside_v < dcsweep["icm_low_v"] < inside_v
    assert outside_db < FLOOR_DB <= inside_db
    edge = inside_v + (FLOOR_DB - inside_db) / (outside_db - inside_db) * (outside_v - inside_v)
    assert dcsweep["icm_low_v"] == pytest.approx(edge, abs=0.002)


def test_high_end_against_the_loop_bench(tmp_path, dcsweep):
    """At tt and 27 C the gain holds to the end of the sweep: the loop bench at the shift that the bench gives
    for 1.2 V reads that input common mode within 2 mV and at least 55 dB."""
    assert dcsweep["icm_high_at_end"] == 1 and dcsweep["icm_high_v"] == VDD_V
    shift = dcsweep["icm_high_shift_v"]
    loop = run(BENCHES / "loop.spice", tmp_path / "run", ("dc_gain_db", "vout_cm_v"), params={"shift": shift})
    assert loop["vout_cm_v"] + shift == pytest.approx(VDD_V, abs=0.002)
    assert loop["dc_gain_db"] >= FLOOR_DB
