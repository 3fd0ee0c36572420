"""The stage1 bench run by ngspice on xschem's netlist of the first stage, and on test copies of it."""

import re
from pathlib import Path

import pytest

from analogsizer.ngspice import RunError, figures, run_bench
from analogsizer.stage1 import stage_sizes

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_bulk" / "stage1.spice"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk_stage1.spice"
SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
FIGURES = ("margin_pct", "hysteresis_mv", "split_open_v", "gdm_us", "gcm_us")
TT_27 = ("tt", 27, 1.2)
TT_M40 = ("tt", -40, 1.2)

# M3 unit width that makes G1 negative at tt and -40 C (0.62 um is drawn; 0.71 um already latches)
LATCHING_W3_UM = 0.75
# An offset current of 40 nA moves V1P - V1N by about 100 mV open loop at tt and 27 C.
OFFSET_A = 40e-9

DEVICES = {"1": ["xm1a"], "2": ["xm2a"], "3": [f"xm3a{unit}" for unit in range(1, 5)]}
MODELS = {"1": "sg13_lv_pmos", "2": "sg13_lv_nmos", "3": "sg13_lv_nmos"}


def bench(folder, netlist=NETLIST, corner=TT_27, **params):
    return figures(run_bench(DECK, folder, [netlist], corner, params), folder, FIGURES)


def operating_point(folder, netlist=NETLIST, corner=TT_27):
    """gm, gmb and gds of M1A, M2A and M3A (its four units summed), from the PSP operating point at the bench's own
    bias, and the margin that they give with gmb2 counted."""
    lines = ["op"]
    for index, names in DEVICES.items():
        for quantity in ("gm", "gmb", "gds"):
            terms = " + ".join(f"@n.xdut.{name}.n{MODELS[index]}[{quantity}]" for name in names)
            lines.append(f"let {quantity}{index} = {terms}")
    names = [f"{quantity}{index}" for index in DEVICES for quantity in ("gm", "gmb", "gds")]
    lines.append("print " + " ".join(names))
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    deck = folder / "operating_point.spice"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(re.sub(r"(?ms)^\.control$.*^\.endc$", lambda _: control, DECK.read_text()))
    values = figures(run_bench(deck, folder / "run", [netlist], corner), deck, names)
    positive = values["gm2"] + values["gmb2"] + values["gds1"] + values["gds2"] + values["gds3"]
    g1 = positive - values["gm3"] - values["gmb3"]
    return {"g1": g1, "margin_pct": 100 * g1 / positive}


def widened(folder, width_um):
    """A copy of the stage's netlist with every M3 unit at width_um."""
    text, count = re.subn(r"(?m)^(XM3[AB]\d .* w=)\S+", rf"\g<1>{width_um}u", NETLIST.read_text())
    assert count == 8, "the netlist should hold four M3 units a side"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ota_bulk_stage1.spice"
    path.write_text(text)
    return path


# the committed stage

@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("healthy"))


def test_margin_against_the_operating_point(healthy, tmp_path):
    # 200 Gdm / (Gdm + Gcm) against G1 / (gm2 + gmb2 + gds1 + gds2 + gds3) from the PSP operating point
    expected = operating_point(tmp_path)["margin_pct"]
    assert expected > 5
    assert healthy["margin_pct"] == pytest.approx(expected, rel=0.10)


def test_healthy_stage_has_no_hysteresis(healthy):
    assert 2 < healthy["margin_pct"] < 30
    assert 0 <= healthy["hysteresis_mv"] < 1e-2
    assert abs(healthy["split_open_v"]) < 1e-3


def test_replica_is_m1():
    m1 = stage_sizes(SIZES)["M1"]
    replica = re.search(r"(?m)^XMR .* sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)", DECK.read_text())
    assert replica, "the bench has no bias replica XMR"
    assert (float(replica[1]), float(replica[2]), int(replica[3])) == (m1.w, m1.l, m1.ng)


# design review R3

def test_latching_copy_reads_negative_and_hysteretic(tmp_path):
    netlist = widened(tmp_path / "netlist", LATCHING_W3_UM)
    assert operating_point(tmp_path / "op", netlist, TT_M40)["g1"] < 0
    values = bench(tmp_path / "bench", netlist, TT_M40)
    assert values["margin_pct"] < 0
    assert values["hysteresis_mv"] > 1
    # Latched at both ends of the loop, the two sweeps sit at I = 0 on opposite states.
    assert values["hysteresis_mv"] == pytest.approx(2e3 * abs(values["split_open_v"]), rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_large_imbalance_keeps_the_margin(healthy, tmp_path, sign):
    values = bench(tmp_path, ioffset=f"{sign * OFFSET_A:g}")
    assert sign * values["split_open_v"] > 0.05
    assert values["margin_pct"] == pytest.approx(healthy["margin_pct"], rel=0.01)
    assert values["hysteresis_mv"] < 1


# missing and broken inputs

def test_missing_deck_fails(tmp_path):
    with pytest.raises(RunError, match="no such bench deck"):
        run_bench(tmp_path / "nokit.spice", tmp_path / "run", [NETLIST])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RunError, match="no such cell netlist"):
        bench(tmp_path, tmp_path / "ota_bulk_stage1.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(NETLIST.read_text().replace("ota_bulk_stage1", "ota_bulk_other"))
    with pytest.raises(RunError):
        bench(tmp_path / "run", path)


def test_run_with_a_broken_device_fails(tmp_path):
    path = tmp_path / "broken.spice"
    text = NETLIST.read_text()
    assert text.count("sg13_lv_nmos w=2.64u") == 2
    path.write_text(text.replace("sg13_lv_nmos w=2.64u", "nokit_nmos w=2.64u"))
    with pytest.raises(RunError):
        bench(tmp_path / "run", path)


def test_failed_sweep_fails_the_run(tmp_path):
    # margin_pct is printed before the sweeps, so a failure there must still void the run
    deck = tmp_path / "stage1.spice"
    text, count = re.subn(r"(?m)^dc idiff 300n", "dc inokit 300n", DECK.read_text())
    assert count == 1
    deck.write_text(text)
    with pytest.raises(RunError, match="inokit"):
        run_bench(deck, tmp_path / "run", [NETLIST])
