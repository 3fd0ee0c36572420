"""The cmrr, psrr and noise benches of ota_bulk on xschem's netlist, against second measurements at tt and 27 C."""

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

NOISE_FIGURES = ("ugf_khz", "vn_1k_nv", "vn_100k_nv", "vn_int_uv", "vn_int_ugf_uv")
BOLTZMANN = 1.380649e-23
KELVIN_27 = 300.15
GAMMA = 2 / 3
# The kit's pMOS model card sets fnto = 1.85, which scales the channel thermal noise; the nMOS card has 1.0.
THERMAL_FACTOR = {"xm1": 1.85, "xm2": 1.0, "xm3": 1.0}


def run(deck, folder, names, netlist=NETLIST, params=None):
    return figures(run_bench(deck, folder, [netlist], params=params), folder, names)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run(BENCHES / "loop.spice", tmp_path_factory.mktemp("loop"), ("dc_gain_db", "ugf_khz"))


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    return run(BENCHES / "noise.spice", tmp_path_factory.mktemp("noise"), NOISE_FIGURES)


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    return hand.run_corners(build=tmp_path_factory.mktemp("hand"), jobs=1, only=["tt_27"])["tt_27"]


def test_cmrr_against_the_loop_gain_over_a_common_mode_run(tmp_path, loop):
    """The common-mode run drives both inputs from one source at the op bench's input common mode, with no
    feedback network. 2 dB catches a factor of 2 and a ratio taken upside down."""
    op = run(BENCHES / "op.spice", tmp_path / "op", ("vin_cm_v",))
    common = run(CASES / "common_mode_gain.spice", tmp_path / "common", ("cm_gain_db",),
                 params={"vin_cm": op["vin_cm_v"]})
    cmrr = run(BENCHES / "cmrr.spice", tmp_path / "cmrr", ("cmrr_db",))
    assert cmrr["cmrr_db"] == pytest.approx(loop["dc_gain_db"] - common["cm_gain_db"], abs=2.0)


def test_white_noise_against_the_first_stage(noise, hand_run):
    """4 k T gamma gm of M1, M2 and every unit of M3 on both sides, referred to the input through gmb1.

    The devices sit in moderate inversion (gm/ID of 17 to 25), so we use gamma = 2/3 rather than 2 q ID. The sum
    leaves out the flicker tail (about 8 % of the power at 100 kHz) and the cross-forward stage (about 1 %).
    A 15 % band on the density catches a factor of 2 in power and gm1 taken for gmb1 (a factor of 4.3).
    """
    _, devices = hand_run
    power = 0.0
    for side in "ab":
        conductance = 0.0
        for device, factor in THERMAL_FACTOR.items():
            unit = re.compile(rf"xdut\.x1\.{device}{side}\d*")
            found = [op["gm"] for path, op in devices.items() if unit.fullmatch(path)]
            assert found, f"no operating point of {device}{side}"
            conductance += factor * sum(found)
        gmb1 = devices[f"xdut.x1.xm1{side}"]["gmb"]
        power += 4 * BOLTZMANN * KELVIN_27 * GAMMA * conductance / gmb1 ** 2
    assert noise["vn_100k_nv"] == pytest.approx(1e9 * math.sqrt(power), rel=0.15)


def test_flicker_corner_lies_well_below_100k(noise):
    """A 1/f part and a white part through the densities at 1 and 100 kHz place the corner. Below 20 kHz the
    flicker tail is at most a sixth of the power at 100 kHz."""
    ratio = (noise["vn_1k_nv"] / noise["vn_100k_nv"]) ** 2
    corner_hz = (ratio - 1) / (1 / 1e3 - ratio / 1e5)
    assert 0 < corner_hz < 20e3


def test_noise_crossover_against_the_loop_bench(noise, loop):
    assert noise["ugf_khz"] == pytest.approx(loop["ugf_khz"], rel=0.02)


def test_integrated_noise_against_ngspice_at_400_points_a_decade(tmp_path, noise, loop):
    """1 % catches ngspice's own total at the bench's 40 points a decade (2.7 % high here) and any wrong band."""
    total = run(CASES / "noise_total.spice", tmp_path, ("total_uv", "total_ugf_uv"),
                params={"ugf_hz": 1e3 * loop["ugf_khz"]})
    assert noise["vn_int_uv"] == pytest.approx(total["total_uv"], rel=0.01)
    assert noise["vn_int_ugf_uv"] == pytest.approx(total["total_ugf_uv"], rel=0.01)


# known stand-ins, and runs that must fail

def stand_in(tmp_path, gain, common=0.0, supply=0.0, resistor=0.0):
    """ota_bulk as a differential gain with one pole at 159 Hz (1 kohm, 1 uF), plus gains from the input common
    mode and from VDD into both outputs. A resistor in series with VINP is then the only noise at the input."""
    sense = "XP" if resistor else "VINP"
    differential = f"{gain / 2:g}*(V({sense})-V(VINN))"
    shared = f"{common / 2:g}*(V({sense})+V(VINN)) + {supply:g}*V(VDD)"
    lines = [".subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS",
             f"BP NP VSS V = V(VREF) + {differential} + {shared}",
             f"BN NN VSS V = V(VREF) - {differential} + {shared}",
             "RP NP VOUTP 1k", "RN NN VOUTN 1k", "CP VOUTP VREF 1u", "CN VOUTN VREF 1u",
             "RIP VINP VREF 1meg", "RIN VINN VREF 1meg",
             "RC CMFB_OUT CMFB_IN 1k", "RCI CMFB_IN VSS 1meg", "RB IBIAS VSS 1meg", "RR VREFIN VSS 1meg"]
    if resistor:
        lines.append(f"RS VINP XP {resistor:g}")
    path = tmp_path / "ota_bulk.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def test_cmrr_bench_reads_a_known_common_mode_gain(tmp_path):
    values = run(BENCHES / "cmrr.spice", tmp_path / "run", ("cmrr_db",), stand_in(tmp_path, 100, common=1e-3))
    assert values["cmrr_db"] == pytest.approx(100, abs=0.05)


def test_a_block_without_common_mode_gain_prints_no_cmrr(tmp_path):
    """Only the feedback network's leakage (about 1.6e-8 here) reaches the output common mode."""
    with pytest.raises(RunError, match="cmrr_db"):
        run(BENCHES / "cmrr.spice", tmp_path / "run", ("cmrr_db",), stand_in(tmp_path, 100))


def test_psrr_bench_reads_a_known_supply_gain(tmp_path):
    values = run(BENCHES / "psrr.spice", tmp_path / "run", ("psrr_db",), stand_in(tmp_path, 100, supply=0.01))
    assert values["psrr_db"] == pytest.approx(80, abs=0.05)


def test_a_block_without_supply_gain_fails(tmp_path):
    with pytest.raises(RunError, match="divide"):
        run(BENCHES / "psrr.spice", tmp_path / "run", ("psrr_db",), stand_in(tmp_path, 100))


def test_noise_bench_reads_a_known_resistor(tmp_path):
    """10 kohm at 27 C gives 12.87 nV/rtHz, and a gain of 100 with its pole at 159.2 Hz crosses unity at 15.9 kHz."""
    values = run(BENCHES / "noise.spice", tmp_path / "run", NOISE_FIGURES, stand_in(tmp_path, 100, resistor=1e4))
    density = math.sqrt(4 * BOLTZMANN * KELVIN_27 * 1e4)
    ugf_hz = 1 / (2 * math.pi * 1e3 * 1e-6) * math.sqrt(100 ** 2 - 1)
    assert values["ugf_khz"] == pytest.approx(ugf_hz / 1e3, rel=0.01)
    assert values["vn_1k_nv"] == pytest.approx(1e9 * density, rel=0.02)
    assert values["vn_100k_nv"] == pytest.approx(1e9 * density, rel=0.02)
    assert values["vn_int_uv"] == pytest.approx(1e6 * density * math.sqrt(1e6 - 1), rel=0.02)
    assert values["vn_int_ugf_uv"] == pytest.approx(1e6 * density * math.sqrt(ugf_hz - 1), rel=0.02)


def test_a_gain_that_never_crosses_unity_fails(tmp_path):
    with pytest.raises(RunError, match="ugf_hz"):
        run(BENCHES / "noise.spice", tmp_path / "run", NOISE_FIGURES, stand_in(tmp_path, 0.5, resistor=1e4))
