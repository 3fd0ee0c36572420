"""The powerup bench of ota_bulk on xschem's netlist at tt and 27 C, and on stand-in cells of known start-up."""

import math
import re
from pathlib import Path

import pytest

from analogsizer.ngspice import RunError, figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ota_bulk"
DECK = BENCHES / "powerup.spice"
CASES = ROOT / "tests" / "cases" / "ota_bulk"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk.spice"
NODES = ("vbp", "vbn", "voutp", "voutn")
DEVIATION = re.compile(r"^deviation_mv\s*=\s*(\S+)\s*$", re.M)

# proposed rows of our own
DEVIATION_MAX_MV = 10
BLOCK_MIN_UA = 3.5

IBIAS_UA = 0.5
VDD = 1.2
# the deck's ramp and window
RAMP_START_S = 1e-6
RAMP_S = 10e-6
STOP_S = 30e-6

# level and time constant of each node in the RC stand-in, with the bench's 2 pF load on the outputs
RC_NODES = {"vbp": (0.75 * VDD, 5e-6), "vbn": (0.3 * VDD, 8e-6), "voutp": (0.5 * VDD, 6e-6), "voutn": (0.5 * VDD, 10e-6)}
RC_SUPPLY_UA = 5.0


def powerup(folder, netlist=NETLIST, **params):
    """block_ua and the four deviations, named in the deck's order."""
    output = run_bench(DECK, folder, [netlist], params=params)
    values = figures(output, folder, ("deviation_mv", "block_ua"))
    deviations = [float(value) for value in DEVIATION.findall(output)]
    if len(deviations) != len(NODES) or not all(math.isfinite(value) for value in deviations):
        raise RunError(f"{folder}: powerup printed deviation_mv as {deviations}, not four numbers")
    return {"block_ua": values["block_ua"], **dict(zip(NODES, deviations))}


def ramp_deviation_mv(level_v, tau_s):
    """How far an RC of time constant tau, driven by the deck's ramp from 0 V to level, is from level at the end."""
    after_s = STOP_S - RAMP_START_S - RAMP_S
    return 1e3 * level_v * tau_s / RAMP_S * (1 - math.exp(-RAMP_S / tau_s)) * math.exp(-after_s / tau_s)


def with_supply(tmp_path, supply_ua):
    """The RC stand-in drawing supply_ua from VDD."""
    text, count = re.subn(r"(?m)^RDD VDD VSS \S+$", f"RDD VDD VSS {VDD / (supply_ua * 1e-6):.6g}",
                          (CASES / "powerup_rc.spice").read_text())
    assert count == 1
    path = tmp_path / "ota_bulk.spice"
    path.write_text(text)
    return path


# the block

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return powerup(tmp_path_factory.mktemp("powerup"))


def test_the_block_starts_and_settles(block):
    for node in NODES:
        assert block[node] < 0.1, node
    assert block["block_ua"] > 2 * BLOCK_MIN_UA


def test_block_current_against_the_op_bench(tmp_path, block):
    op = figures(run_bench(BENCHES / "op.spice", tmp_path, [NETLIST]), tmp_path, ("supply_ua",))
    assert block["block_ua"] == pytest.approx(op["supply_ua"] - IBIAS_UA, rel=0.01)


def test_the_block_without_reference_current_stays_dead(tmp_path):
    """With IBIAS at zero the bias loop keeps its zero-current state."""
    assert powerup(tmp_path, iref=0)["block_ua"] < BLOCK_MIN_UA


# stand-in cells

def test_a_dead_cell_reads_below_the_minimum(tmp_path):
    """Its operating point is dead too, so only block_ua tells."""
    values = powerup(tmp_path, CASES / "powerup_dead.spice")
    assert values["block_ua"] == pytest.approx(VDD / 1e9 * 1e6, rel=0.01)
    assert values["block_ua"] < BLOCK_MIN_UA
    for node in NODES:
        assert values[node] < 1e-3, node


def test_known_time_constants(tmp_path):
    """VBP ends just inside the deviation limit and VOUTP just past it."""
    values = powerup(tmp_path, CASES / "powerup_rc.spice")
    for node, (level_v, tau_s) in RC_NODES.items():
        assert values[node] == pytest.approx(ramp_deviation_mv(level_v, tau_s), rel=0.02), node
    assert values["vbp"] < DEVIATION_MAX_MV < values["voutp"]
    assert values["block_ua"] == pytest.approx(RC_SUPPLY_UA, rel=0.005)


@pytest.mark.parametrize("share", [0.97, 1.03])
def test_block_current_just_past_the_minimum(tmp_path, share):
    values = powerup(tmp_path / "run", with_supply(tmp_path, share * BLOCK_MIN_UA))
    assert values["block_ua"] == pytest.approx(share * BLOCK_MIN_UA, rel=0.005)
    assert (values["block_ua"] > BLOCK_MIN_UA) == (share > 1)


def test_a_latch_that_starts_in_the_other_state(tmp_path):
    """The operating point finds VOUTP at 0 V and the ramp leaves it at VDD."""
    values = powerup(tmp_path, CASES / "powerup_latch.spice")
    assert values["voutp"] == pytest.approx(1e3 * VDD, rel=1e-3)
    for node in ("vbp", "vbn", "voutn"):
        assert values[node] < 1e-3, node
    assert values["block_ua"] == pytest.approx(RC_SUPPLY_UA, rel=0.005)


# runs that must fail

def test_a_cell_without_a_solution_fails(tmp_path):
    """Two sources fight over VBP, so neither the operating point nor the transient solves."""
    cell = tmp_path / "ota_bulk.spice"
    cell.write_text((CASES / "powerup_dead.spice").read_text().replace(
        ".ends", "VA VBP VSS 0.5\nVB VBP VSS 0.6\n.ends"))
    with pytest.raises(RunError):
        powerup(tmp_path / "run", cell)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="no such cell netlist"):
        powerup(tmp_path / "run", tmp_path / "none.spice")
