import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from analogsizer import limits, lut, size, stage1

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "lut"
LIMITS = ROOT / "signoff" / "ota_bulk.limits.toml"
SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
DESCRIPTION = ROOT / "blocks" / "ota_bulk_stage1.yaml"
BENCH = ROOT / "benches" / "ota_bulk" / "stage1.spice"
CANDIDATES = 225
SEED = 20


@pytest.fixture(scope="module")
def tables():
    """(nmos, pmos): both full tables that make lut builds, opened in this process."""
    opened = []
    for device in lut.DEVICES:
        path = TABLES / f"{device}.nc"
        if not path.is_file():
            pytest.fail(f"{path} is missing; make lut builds it, and make test runs it first")
        opened.append(lut.Table(path))
    return tuple(opened)


def bench_parameters():
    """vcm in V and iside in A, as the stage1 bench sets them."""
    found = re.search(r"(?m)^\.param vcm=([0-9.]+) iside=([0-9.]+)u\b", BENCH.read_text())
    assert found, f"{BENCH} should set vcm and iside on one .param line"
    return float(found[1]), float(found[2]) * 1e-6


# a population at every corner

def m3_population(outside):
    """M3 units of the built stage at V1 from 140 to 310 mV, each candidate with its own V1 at each corner, and
    one candidate's bulk at 0.65 V, off the table's VBS axis."""
    v1 = np.random.default_rng(SEED).uniform(0.14, 0.31, (CANDIDATES, 5, 3))
    bulk = v1.copy()
    bulk[outside] = 0.65
    return v1, bulk


@pytest.mark.parametrize("outside", [0, CANDIDATES // 2, CANDIDATES - 1], ids=["first", "middle", "last"])
def test_one_candidate_off_the_table_takes_out_only_itself(tables, outside):
    nmos, _ = tables
    v1, bulk = m3_population(outside)
    calls = nmos.lookups
    found = nmos.lookup(10.0, 0.31, v1, v1, bulk, per_corner=True)
    assert nmos.lookups == calls + 1
    assert found.id.shape == (CANDIDATES, 5, 3)

    whole = found.inside.all(axis=(1, 2))
    assert whole.sum() == CANDIDATES - 1 and not found.inside[outside].any()
    assert (found.reason[outside] == 1 + lut.LOOKUP_AXES.index("vbs")).all()
    for name in ("id", "gm", "gmb", "gds", "cgg", "cgd", "cdd", "cgdol", "cjd"):
        values = getattr(found, name)
        assert np.isfinite(values[whole]).all() and np.isnan(values[outside]).all(), name

    # the others as if the candidate were not there
    kept = np.delete(np.arange(CANDIDATES), outside)
    alone = nmos.lookup(10.0, 0.31, v1[kept], v1[kept], bulk[kept], per_corner=True)
    assert np.array_equal(alone.gm, found.gm[kept]) and np.array_equal(alone.cdd, found.cdd[kept])
    with pytest.raises(lut.OutsideTable, match=r"M3A \(sg13_lv_nmos\): vbs = 0.65 V .* at typ and -40 C"):
        found.require(name="M3A")


# the first stage's node

@pytest.fixture(scope="module")
def bench_v1():
    """{corner: V1} of the stage1 bench on the stage's schematic, from signoff's own run."""
    result = subprocess.run(["signoff", "sim", "signoff/ota_bulk.toml", "stage1", "--schematic", "--samples", "0"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^stage1 (\w+): .*\bv1_v=([-+0-9.e]+)", result.stdout)}
    assert set(found) == {corner.name for corner in limits.corners(LIMITS)}, result.stdout
    return found


# listed misses of V1, corner: the figures
V1_MISSES = {
    "ff_125": "V1 -1.004 mV from the tables against 1 mV allowed, with signoff's V1 printed to 10 uV; M2's and M3's "
              "fingers (0.66 and 0.6 um) lie between the table's widths of 0.5 and 1 um",
}


@pytest.fixture(scope="module")
def solved(tables):
    description = size.read(DESCRIPTION)
    opened = dict(zip(lut.DEVICES, tables))
    vcm, iside = bench_parameters()
    assert (description.variables["vcm"].start, description.variables["i1"].start) == (vcm, iside)
    return size.Block(description, opened, size.drawn(description, SIZES, opened)).run()


@pytest.mark.parametrize("corner", [
    pytest.param(corner.name, marks=[pytest.mark.xfail(strict=True, raises=AssertionError,
                                                       reason=f"listed miss: {V1_MISSES[corner.name]}")]
                 if corner.name in V1_MISSES else []) for corner in limits.corners(LIMITS)])
def test_v1_solved_from_the_tables_matches_the_stage1_bench(solved, bench_v1, corner):
    miss = 1e3 * (solved.at("v1")[corner] - bench_v1[corner])  # mV
    assert abs(miss) < 1.0, f"V1 {miss:+.3f} mV at {corner}"
    assert solved.at("m1")[corner] > 5


def test_a_population_without_a_zero_in_its_bracket_is_masked_alone(tables):
    nmos, _ = tables
    # M2 and M3 of the built stage sink a fixed 0.7 uA. The middle candidate is a hundredth of a micron wide on
    # both, far too weak to sink it below 0.6 V, so its bracket holds no zero at any corner.
    stage = stage1.stage_sizes(SIZES)
    two, three = stage["M2"], stage["M3"]
    scale = np.array([1.0, 0.0037, 1.0])[:, None, None]
    wide2, wide3 = two.w * scale, three.w * three.units * scale
    calls = nmos.lookups

    def node(v1):
        found2 = nmos.lookup(two.l, two.finger_w, v1, v1, v1, per_corner=True)
        found3 = nmos.lookup(three.l, three.finger_w, v1, v1, v1, per_corner=True)
        residual = 0.7e-6 - wide2 * found2.id - wide3 * found3.id
        slope = -wide2 * (found2.gm + found2.gmb + found2.gds) - wide3 * (found3.gm + found3.gmb + found3.gds)
        return residual, slope, lut.first_reason(found2.reason, found3.reason)

    solved = lut.solve(node, np.full((3, 5, 3), 0.025), 0.6)
    assert (solved.reason[1] == lut.NO_ZERO).all() and np.isnan(solved.x[1]).all()
    assert (solved.reason[[0, 2]] == lut.INSIDE).all()
    assert solved.x[0] == pytest.approx(solved.x[2], abs=1e-9)
    assert nmos.lookups - calls == 2 * solved.evaluations
