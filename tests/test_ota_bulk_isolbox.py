"""isolbox_wells.py on the drawn first stage and on wells of known size, and the loop_isolbox bench against an open
loop with the same capacitors at tt and 27 C."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from analogsizer.layout.tech import LAYERS
from analogsizer.ngspice import RunError, figures, run_bench, run_text

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "ota_bulk"
CASES = ROOT / "tests" / "cases" / "ota_bulk"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk.spice"
SCRIPT = BENCHES / "isolbox_wells.py"
LOOP = ("dc_gain_db", "ugf_khz", "phase_margin_deg")
ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\d+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$")
CAPACITOR = re.compile(r"(?im)^C\w*\s+xdut\.(v1[pn])\s+(\S+)\s+\{(\w+)\}\s*$")
PARAM = re.compile(r"(\w+)=([0-9.]+)f\b")


def wells(gds):
    """{p-well net: (ring net, wells, area um2, perimeter um, fF)} as the script prints them."""
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    rows = [ROW.match(line) for line in result.stdout.splitlines()[2:]]
    assert rows and all(rows), result.stdout
    return {row[1]: (row[2], int(row[3]), float(row[4]), float(row[5]), float(row[6])) for row in rows}


def failure(gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=ROOT)
    # KLayout's reader warns on stdout, so only the table must be absent
    assert result.returncode == 2 and "cap_ff" not in result.stdout
    assert str(gds) in result.stderr
    return result.stderr


def deck_capacitors():
    """{node: (ring node, fF)} of the bench's capacitors on xdut.v1p and xdut.v1n."""
    text = (BENCHES / "loop_isolbox.spice").read_text()
    values = {name: float(value) for line in text.splitlines() if line.startswith(".param")
              for name, value in PARAM.findall(line)}
    return {node: (ring, values[name]) for node, ring, name in CAPACITOR.findall(text)}


def run(deck, folder, params=None):
    return figures(run_bench(deck, folder, [NETLIST], params=params), folder, LOOP)


# wells of known size

def box(x, y, w, h):
    return db.Box(x, y, x + w, y + h)


def draw(path, wells):
    """A GDS of isolated wells drawn as the kit's isolbox, (x, y, w, l in nm, p-well net, ring net) each. A net of
    None leaves that tap unlabelled, and a p-well net of "" leaves the p-well without a tap."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wells")

    def shape(name, item):
        top.shapes(layout.layer(*LAYERS[name])).insert(item)

    def tap(x, y, net):
        for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            shape(name, box(x, y, 300, 300))
        if net:
            shape("Metal3.label", db.Text(net, x + 150, y + 150))

    for x, y, w, l, net, ring in wells:
        outer = box(x, y, w, l)
        shape("NWell", db.Region(outer) - db.Region(outer.enlarged(-1050, -1050)))
        shape("nBuLay", outer.enlarged(-400, -400))
        shape("Activ", db.Region(outer.enlarged(-240, -240)) - db.Region(outer.enlarged(-810, -810)))
        tap(x + 300, y + 400, ring)
        if net != "":
            shape("Activ", box(x + 1500, y + 1500, 600, 600))
            shape("pSD", box(x + 1470, y + 1470, 660, 660))
            tap(x + 1650, y + 1650, net)
    layout.write(str(path))
    return path


def known(w, l):
    """aw and pw of the kit's model in um2 and um, from integer nm"""
    return (w - 2100) * (l - 2100) / 1e6, (2 * (w + l) - 8400) / 1e3


# the drawn stage

def test_the_deck_carries_the_capacitance_of_the_drawn_stage(gds):
    """The layout is built afresh, so a changed layout shows as a mismatch with the typed values."""
    printed = wells(gds)
    assert set(printed) == {"V1P", "V1N"}
    capacitors = deck_capacitors()
    assert set(capacitors) == {"v1p", "v1n"}
    for net, (ring, count, *_, capacitance) in printed.items():
        assert ring == "VDD"
        assert count == 6
        assert capacitors[net.lower()] == (ring.lower(), pytest.approx(capacitance, abs=0.005))


@pytest.mark.parametrize("swap", [False, True], ids=["V1P_larger", "V1N_larger"])
def test_known_wells_read_exactly(tmp_path, swap):
    """Two wells of unequal size on V1P and V1N, both ways round, and a third on V1P that adds to its sums."""
    large, small, third = (14500, 7250), (10000, 6000), (5000, 4000)
    first, second = ("V1N", "V1P") if swap else ("V1P", "V1N")
    gds = draw(tmp_path / "wells.gds", [(0, 0, *large, first, "VDD"), (20000, 0, *small, second, "VDD"),
                                        (0, 12000, *third, "V1P", "VDD")])
    printed = wells(gds)
    expected = {first: [known(*large)], second: [known(*small)]}
    expected["V1P"].append(known(*third))
    assert set(printed) == {"V1P", "V1N"}
    for net, members in expected.items():
        ring, count, area, perimeter, _ = printed[net]
        assert (ring, count) == ("VDD", len(members))
        assert area == pytest.approx(sum(item[0] for item in members), abs=1e-9)
        assert perimeter == pytest.approx(sum(item[1] for item in members), abs=1e-9)


def test_the_capacitance_against_the_kit_model(tmp_path):
    """The kit's isolbox subcircuit, simulated at zero bias for the same two wells, gives the same capacitance."""
    sizes = {"v1p": (14500, 7250), "v1n": (10000, 6000)}
    gds = draw(tmp_path / "wells.gds", [(0, 0, *sizes["v1p"], "V1P", "VDD"), (20000, 0, *sizes["v1n"], "V1N", "VDD")])
    printed = wells(gds)
    lines = ["isolbox junction at zero bias", ".lib cornerDIO.lib dio_tt", ".temp 27", "VN n 0 0"]
    for net, (w, l) in sizes.items():
        lines += [f"V{net} {net} 0 dc 0 ac 1", f"X{net} {net} n 0 isolbox w={w}n l={l}n"]
    lines += [".control", "ac lin 1 1k 1k"]
    for net in sizes:
        lines += [f"let c_{net}_ff = -1e15 * imag(i(v{net})) / (2 * pi * 1k)", f"print c_{net}_ff"]
    lines += [".endc", ".end", ""]
    output = run_text("isolbox.spice", "\n".join(lines), tmp_path / "kit")
    simulated = figures(output, tmp_path, ("c_v1p_ff", "c_v1n_ff"))
    for net in sizes:
        assert printed[net.upper()][4] == pytest.approx(simulated[f"c_{net}_ff"], abs=0.006)


# bad input

def test_a_missing_gds_fails(tmp_path):
    assert "no such GDS file" in failure(tmp_path / "none.gds")


def test_a_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
    assert "not a readable GDS file" in failure(gds)


def test_a_gds_without_wells_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("plain")
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(box(0, 0, 1000, 1000))
    gds = tmp_path / "plain.gds"
    layout.write(str(gds))
    assert "no isolated wells" in failure(gds)


@pytest.mark.parametrize("net, ring, reason", [
    (None, "VDD", "a tap of its p-well reaches no labelled net"),
    ("", "VDD", "its p-well has no contacted tap"),
    ("V1P", None, "a tap of its ring reaches no labelled net"),
])
def test_a_well_off_the_nets_fails(tmp_path, net, ring, reason):
    gds = draw(tmp_path / "wells.gds", [(0, 0, 10000, 6000, "V1N", "VDD"), (20000, 0, 10000, 6000, net, ring)])
    assert reason in failure(gds)


def added(gds, layers, where, label):
    """gds with a box at where (x, y) on each of layers and a Metal3 label in its middle"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for name in layers:
        top.shapes(layout.layer(*LAYERS[name])).insert(box(*where, 600, 600))
    top.shapes(layout.layer(*LAYERS["Metal3.label"])).insert(db.Text(label, where[0] + 300, where[1] + 300))
    layout.write(str(gds))
    return gds


def test_a_p_well_on_two_nets_fails(tmp_path):
    gds = draw(tmp_path / "wells.gds", [(0, 0, 10000, 6000, "V1P", "VDD")])
    layers = ("Activ", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    assert "the taps of its p-well are on V1N and V1P" in failure(added(gds, layers, (5000, 1500), "V1N"))


def test_a_p_well_on_a_shorted_net_fails(tmp_path):
    gds = draw(tmp_path / "wells.gds", [(0, 0, 10000, 6000, "V1P", "VDD")])
    assert "its p-well is on one net labelled V1P and VSS" in failure(added(gds, ("Metal3",), (1500, 1500), "VSS"))


# the bench

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run(BENCHES / "loop_isolbox.spice", tmp_path_factory.mktemp("loop_isolbox"))


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run(BENCHES / "loop.spice", tmp_path_factory.mktemp("loop"))


def test_loop_gain_against_the_open_loop(tmp_path, bench):
    """The open loop of the loop bench's test, with the bench's capacitors on V1P and V1N."""
    params = {f"cwell_{node}": f"{value}f" for node, (_, value) in deck_capacitors().items()}
    output = run_bench(CASES / "open_loop_isolbox.spice", tmp_path, [NETLIST], params=params)
    open_loop = figures(output, tmp_path, ("open_dc_gain_db", "open_ugf_hz", "open_phase_at_ugf_deg"))
    assert bench["dc_gain_db"] == pytest.approx(open_loop["open_dc_gain_db"], abs=1.0)
    assert bench["ugf_khz"] == pytest.approx(open_loop["open_ugf_hz"] / 1e3, rel=0.1)
    assert bench["phase_margin_deg"] > 0
    assert bench["phase_margin_deg"] == pytest.approx(180 + open_loop["open_phase_at_ugf_deg"], abs=10)


def test_the_open_loop_without_the_capacitance_fails(tmp_path):
    with pytest.raises(RunError):
        run_bench(CASES / "open_loop_isolbox.spice", tmp_path, [NETLIST])
    assert "Undefined parameter [cwell_v1p]" in (tmp_path / "ngspice.log").read_text()


def test_the_capacitors_reach_v1(tmp_path, bench, loop):
    """A hundred times the capacitance costs phase margin, and the same capacitors on a node of the bench's own
    leave the plain loop bench's figures."""
    params = {f"cwell_{node}": f"{100 * value}f" for node, (_, value) in deck_capacitors().items()}
    scaled = run(BENCHES / "loop_isolbox.spice", tmp_path / "scaled", params)
    assert scaled["phase_margin_deg"] < bench["phase_margin_deg"] - 30
    assert bench["phase_margin_deg"] < loop["phase_margin_deg"] - 1

    text = (BENCHES / "loop_isolbox.spice").read_text()
    moved = re.sub(r"xdut\.(v1[pn]) vdd", r"dummy_\1 vdd", text)
    assert moved.count("dummy_") == 2
    deck = tmp_path / "dummy.spice"
    deck.write_text(moved.replace(".control", "RDP dummy_v1p 0 1g\nRDN dummy_v1n 0 1g\n\n.control", 1))
    dummy = run(deck, tmp_path / "dummy", params)
    for name in LOOP:
        assert dummy[name] == pytest.approx(loop[name], abs=1e-3)
