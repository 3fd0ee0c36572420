"""analogsizer size on the whole OTA: the committed sizes evaluated, its figures against second computations, the
coupled and transfer-function parts of a description, and the check's reading of signoff's folder."""

import json
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analogsizer import check, lut, size, sizes
from analogsizer.errors import InputError
from analogsizer.ngspice import RunError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = Path("blocks/ota_bulk.yaml")
SIZES = Path("blocks/ota_bulk.sizes.yaml")
STAGE_GDS = ROOT / "build" / "gds" / "ota_bulk_stage1.gds"
CASES = ROOT / "tests" / "cases" / "size"


@pytest.fixture(scope="module")
def tables():
    return size.open_tables(size.read(DESCRIPTION))


@pytest.fixture(scope="module")
def evaluated(tables):
    description = size.read(DESCRIPTION)
    return size.Block(description, tables, size.drawn(description, SIZES, tables)).run()


def at(block, name, corner="tt_27"):
    """A node, figure or expression at one corner."""
    if name in block.values:
        return block.at(name)[corner]
    value = np.broadcast_to(block.evaluate(size.Expression(name, 0, frozenset()), name), block.shape)
    return float(value[next(place for place, found in block.names.items() if found == corner)])


def hand_run():
    sys.path.insert(0, str(ROOT / "sizing"))
    try:
        import ota_bulk_hand
    finally:
        sys.path.pop(0)
    return ota_bulk_hand


def copied(tmp_path, old=None, new=None, text=None):
    """A copy of the description in tmp_path, with old replaced by new once; paths stay those of the checkout."""
    text = (ROOT / DESCRIPTION).read_text() if text is None else text
    if old is not None:
        assert text.count(old) == 1, f"{old!r} should be in the description once"
        text = text.replace(old, new)
    path = tmp_path / DESCRIPTION.name
    path.write_text(text)
    return path


# the committed sizes

def test_sizes_evaluate_inside_the_table(evaluated):
    for reasons in evaluated.reasons:
        assert not (np.asarray(reasons)[evaluated.covered] != lut.INSIDE).any()
    for name in ("vbp", "vbn", "vib", "v1", "vf", "v8", "vc", "vct", "dc_gain_db", "ugf_khz", "m10_share_pct"):
        assert all(math.isfinite(value) for value in evaluated.at(name).values()), name


def test_gate_area_is_w_times_l_of_the_sizes_file(evaluated):
    # every instance of the sizes file, each unit and each capacitor plate, summed here apart from the description
    by_hand = sum(device.w * device.l * device.units for device in sizes.read(SIZES).values())
    assert at(evaluated, "gate_area_um2") == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(2727.0, abs=1.0)


def test_group_solution_keeps_each_residual_at_zero(evaluated):
    # MT1 into MT4, MT2 against IBIAS, MT5 against MT3, each current looked up again at the solved nodes
    handle = size.Handle
    for left, right in (("MT1", "MT4"), ("MT5", "MT3")):
        first = evaluated.whole("id", handle(left))
        second = evaluated.whole("id", handle(right))
        assert np.allclose(first[evaluated.covered], second[evaluated.covered], rtol=1e-5)
    assert np.allclose(evaluated.whole("id", handle("MT2"))[evaluated.covered], 0.5e-6, rtol=1e-5)


def test_bias_mirror_sets_the_current_of_mt1(evaluated):
    # MT4 over MT2 is 1.4, so MT1, a copy of M1, carries 0.7 uA at every corner
    current = evaluated.whole("id", size.Handle("MT1"))[evaluated.covered]
    assert np.all(np.abs(current / 0.7e-6 - 1) < 0.05)


def test_well_capacitance_of_the_drawn_stage(evaluated):
    # benches/ota_bulk/isolbox_wells.py takes the wells from the GDS; the description from the cells' formula
    result = subprocess.run([sys.executable, "benches/ota_bulk/isolbox_wells.py", str(STAGE_GDS)], cwd=ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    found = [float(value) for value in re.findall(r"(?m)^V1P\s.*\s([0-9.]+)\s*$", result.stdout)]
    assert found, result.stdout
    assert at(evaluated, "c_wells") * 1e15 == pytest.approx(found[0], rel=0.01)


def test_stage_layout_estimate_against_the_drawn_stage(evaluated):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(STAGE_GDS))
    drawn = layout.cell("ota_bulk_stage1").dbbox().area()
    assert at(evaluated, "stage1_layout_area_um2") == pytest.approx(drawn, rel=0.15)


def test_stage_fill_against_the_drawn_stage(evaluated):
    # the device cells that layout/ota_bulk_stage1.py places (dummy units included) over the stage's box
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(STAGE_GDS))
    top = layout.cell("ota_bulk_stage1")
    cells = [instance.dbbox().area() for instance in top.each_inst()
             if re.fullmatch(r"M[123][AB]_\d+(_dummy)?", instance.cell.name)]
    assert len(cells) == 16
    assert at(evaluated, "stage1_fill") == pytest.approx(sum(cells) / top.dbbox().area(), rel=0.01)


def test_stage_gains_against_the_hand_run(evaluated):
    # sizing/ota_bulk_hand.py measures A1, A2 and k with a differential AC drive in the closed feedback network
    values, _ = hand_run().run_corners(only=["tt_27"], jobs=1, build=ROOT / "build" / "size" / "hand_tt_27")["tt_27"]
    assert at(evaluated, "a1_db") == pytest.approx(values["a1_db"], abs=1.0)
    assert at(evaluated, "a2_db") == pytest.approx(values["a2_db"], abs=1.0)
    assert at(evaluated, "k") == pytest.approx(values["k_low"], rel=0.05)


def test_every_row_has_a_constraint_and_the_sizes_keep_them_all(evaluated):
    found = {constraint.row.name: margin for constraint, _, _, margin in evaluated.constraints()}
    assert set(found) == {"dc_gain", "unity_gain_frequency", "phase_margin", "cmfb_phase_margin", "supply_current",
                          "offset", "stage1_margin", "stage1_hysteresis", "area", "m10_share",
                          "bias_loop_phase_margin", "powerup_deviation", "powerup_current",
                          "isolbox_unity_gain_frequency", "isolbox_phase_margin"}
    assert [name for name, margin in found.items() if margin < 0] == []


# the generated sizes file

COMMAND = "analogsizer size blocks/ota_bulk.yaml"


def test_committed_sizes_are_a_fresh_run_of_size(tables):
    # make lut has just built the tables that this run reads, so any change of the sizer or the tables shows here
    description = size.read(DESCRIPTION)
    geometry, _ = size.sized(description, tables)
    fresh = size.sizes_text(description, geometry, COMMAND)
    assert size.differences((ROOT / SIZES).read_text(), fresh) == []


HEAD = f"# Written by analogsizer size from blocks/ota_bulk.yaml: `{COMMAND}`, commit 0123abc.\n"
BODY = "block: ota_bulk\ndevices:\n  M6A: {model: sg13_lv_nmos, w: 1.76, l: 2, ng: 1, cell: ota_bulk}\n"


@pytest.mark.parametrize("committed, fresh, lines", [
    (HEAD + BODY, HEAD.replace("0123abc", "4567def with uncommitted changes") + BODY, []),
    (HEAD + BODY, HEAD + BODY.replace("w: 1.76", "w: 1.77"), [4]),
    (HEAD + BODY.replace("w: 1.76", "w: 1.77"), HEAD + BODY, [4]),
    (HEAD + BODY, HEAD + "block: ota_bulk\ndevices:\n", [4]),
    ("# Written by hand.\n" + BODY, HEAD + BODY, [1]),
    (HEAD + BODY, HEAD.replace(COMMAND, COMMAND + " --evaluate nokit.sizes.yaml") + BODY, [1]),
])
def test_differences_leave_out_only_the_commit(committed, fresh, lines):
    assert [line for line, _, _ in size.differences(committed, fresh)] == lines


def test_devices_at_their_own_gate_carry_their_currents(evaluated):
    # M6 and M8 on V1 and M7 on VF are sized at those nodes, so at tt and 27 C they carry i6, (1 - s10) i7 and i7
    for device, current in (("M6", "i6"), ("M7", "i7"), ("M8", "(1 - s10) * i7")):
        assert at(evaluated, f"id({device})") == pytest.approx(at(evaluated, current), rel=0.01), device
    assert at(evaluated, "m10_share_pct") == pytest.approx(100 * at(evaluated, "s10"), abs=1.0)


def test_damping_halves_a_step_that_turns_back():
    steps = {}
    taken = [size._damped(steps, "M8", width) for width in (10.0, 11.0, 10.5, 11.0, 12.0)]
    assert taken == [10.0, 11.0, 10.75, 10.8125, 11.109375]


# the quarter-width fault

FAULT = ROOT / "tests" / "faults" / "xcp_quarter_width.patch"


@pytest.fixture(scope="module")
def quartered(tmp_path_factory):
    """The committed sizes with the fault's patch applied, in a folder of their own."""
    folder = tmp_path_factory.mktemp("quarter")
    (folder / SIZES).parent.mkdir(parents=True)
    shutil.copy(ROOT / SIZES, folder / SIZES)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [device.units for name, device in sizes.read(folder / SIZES).items() if name.startswith("M3")] == [1, 1]
    return folder / SIZES


def test_quarter_width_copy_builds_the_stage(quartered, tmp_path):
    gds = tmp_path / "ota_bulk_stage1.gds"
    result = subprocess.run([sys.executable, "layout/ota_bulk_stage1.py", "--sizes", str(quartered), "--out", str(gds)],
                            cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


def test_quarter_width_gain_against_the_loop_bench(tables, quartered, tmp_path):
    # the hand run builds the copy's schematics and netlist, and measures the gain with the loop bench's probe
    description = size.read(DESCRIPTION)
    predicted = size.Block(description, tables, size.drawn(description, quartered, tables)).run().at("dc_gain_db")
    corners = ["ff_125", "ss_m40"]
    results = hand_run().run_corners(sizes_path=quartered, only=corners, jobs=1, build=tmp_path / "hand")
    for corner in corners:
        assert predicted[corner] == pytest.approx(results[corner][0]["loop.dc_gain_db"], abs=2.0), corner
    assert predicted["ff_125"] < 55 and results["ff_125"][0]["loop.dc_gain_db"] < 55


def test_first_stage_repeats_the_stage_description():
    stage = size.read(ROOT / "blocks" / "ota_bulk_stage1.yaml")
    whole = size.read(DESCRIPTION)
    for name in ("M1", "M2", "M3"):
        first, second = stage.devices[name], whole.devices[name]
        assert (first.model, first.units, first.l.text, first.even, first.finger) == \
            (second.model, second.units, second.l.text, second.even, second.finger)
        for terminal in size.TERMINALS:
            assert first.terminals[terminal].text == second.terminals[terminal].text
    for name in ("alpha", "g1", "m1", "sigma_m1", "a1", "a1_db"):
        assert stage.figures[name].text == whole.figures[name].text
    v1 = {node.name: node for node in whole.nodes if isinstance(node, size.Node)}["v1"]
    stage_v1 = {node.name: node for node in stage.nodes}["v1"]
    assert v1.zero.text == stage_v1.zero.text


# coupled nodes

def circle(x):
    """x^2 + y^2 = r^2 and x - y = 0.5 over three elements, the third masked where x passes 0.9."""
    first, second = x
    radius = np.array([2.0, 3.0, 1.0])
    residuals = np.array([first ** 2 + second ** 2 - radius ** 2, first - second - 0.5])
    reason = np.where((np.arange(3) == 2) & (first > 0.9), lut.UNDEFINED, lut.INSIDE).astype(np.int8)
    return residuals, reason


def test_solve_system_finds_each_element():
    solution = lut.solve_system(circle, np.zeros((2, 3)), np.full((2, 3), 3.0))
    for index, radius in ((0, 2.0), (1, 3.0)):
        first = (0.5 + math.sqrt(2 * radius ** 2 - 0.25)) / 2
        assert solution.x[0, index] == pytest.approx(first, abs=1e-7)
        assert solution.x[1, index] == pytest.approx(first - 0.5, abs=1e-7)
    assert solution.reason[2] == lut.UNDEFINED and np.isnan(solution.x[:, 2]).all()


def test_solve_system_without_a_zero_in_its_box_is_unsettled():
    solution = lut.solve_system(circle, np.full((2, 3), 2.5), np.full((2, 3), 3.0))
    assert (solution.reason[:2] == lut.UNSETTLED).all()


def test_solve_system_with_a_nan_residual_is_undefined():
    def garbled(x):
        residuals, reason = circle(x)
        residuals[0, 1] = np.nan
        return residuals, reason

    solution = lut.solve_system(garbled, np.zeros((2, 3)), np.full((2, 3), 3.0))
    assert solution.reason[1] == lut.UNDEFINED and solution.reason[0] == lut.INSIDE


# transfer functions

TWO_POLES = "40 / ((1 + s / (2 * pi * 1e3)) * (1 + s / (2 * pi * 1e5)))"


def two_pole_block(tables, tmp_path, transfer=TWO_POLES):
    text = (ROOT / "blocks" / "ota_bulk_stage1.yaml").read_text().partition("\ncheck:")[0]
    text = text.replace("figures:\n", f"transfers:\n  loop: {transfer}\n\nfigures:\n  ugf: unity(loop)\n"
                                      f"  pm: margin(loop)\n  dc_gain: dc(loop)\n", 1)
    path = tmp_path / "two_poles.yaml"
    path.write_text(text)
    description = size.read(path)
    return description, size.Block(description, tables, size.drawn(description, SIZES, tables))


def test_unity_and_margin_of_two_poles(tables, tmp_path):
    _, block = two_pole_block(tables, tmp_path)
    block.run()
    # |T| = 1 solved by hand: (1 + x^2)(1 + x^2 / 1e4) = 1600 with x = f / 1 kHz
    x2 = (-(1 + 1e-4) + math.sqrt((1 + 1e-4) ** 2 + 4e-4 * 1599)) / 2e-4
    ugf = 1e3 * math.sqrt(x2)
    margin = 180 - math.degrees(math.atan(ugf / 1e3) + math.atan(ugf / 1e5))
    assert block.at("ugf")["tt_27"] == pytest.approx(ugf, rel=0.002)
    assert block.at("pm")["ss_m40"] == pytest.approx(margin, abs=0.2)
    assert block.at("dc_gain")["ff_125"] == pytest.approx(40, rel=1e-6)


@pytest.mark.parametrize("transfer, message", [
    ("0.5 / (1 + s / (2 * pi * 1e3))", "is under unity at 0.1 Hz"),
    ("40 + 0 * s", "does not fall to unity by 1 GHz"),
])
def test_loop_without_a_crossing_is_an_error(tables, tmp_path, transfer, message):
    description, block = two_pole_block(tables, tmp_path, transfer)
    with pytest.raises(InputError, match=message) as error:
        block.run()
    assert error.value.path == str(description.path)
    lines = description.path.read_text().splitlines()
    assert lines[error.value.line - 1].strip().startswith("loop:")


# bad descriptions

@pytest.mark.parametrize("old, new, message, at_line", [
    ("      - iref - id(MT2)\n", "", "zeros must list one residual for each of its 3 unknowns", "bias:"),
    ("    capacitance: ct\n", "", "capacitor CT: missing capacitance", "CT:"),
    ("load_row: 2 * cell_w(M3, 'isolated')", "load_row: 2 * cell_w(M3, 'nokit')", "'nokit' is no well of sg13_lv_nmos",
     "load_row:"),
    ("configuration: signoff/ota_bulk.toml", "configuration: signoff/nokit.toml", "configuration: ", "configuration:"),
    ("  gm_vf: gm_sc + k * gm(M7) / (1 + s * cf / gf)", "  gm_vf: gm_sc + k * gm(M7) / (1 + s * cf / gf",
     "transfer gm_vf: syntax error", "gm_vf:"),
    ("    model: cap_cmim\n    cell: ota_bulk\n    capacitance: cc",
     "    model: cap_cmim\n    cell: ota_bulk\n    capacitance: cc\n    l: 2", "capacitor CC: unknown l", "CC:"),
])
def test_bad_description_names_the_file_and_line(tables, tmp_path, old, new, message, at_line):
    path = copied(tmp_path, old, new)
    with pytest.raises(InputError, match=message) as error:
        description = size.read(path)
        size.Block(description, tables, size.drawn(description, SIZES, tables)).run()
    assert error.value.path == str(path)
    assert path.read_text().splitlines()[error.value.line - 1].lstrip().startswith(at_line)


def test_capacitance_of_the_kit_model(evaluated):
    # C = 1.5 fF/um2 W L + 0.04 fF/um 2 (W + L) at cap_typ, 10 % more with ss (wcs) and less with ff (bcs)
    typical = 1.5e-15 * 26 * 26 + 0.04e-15 * 2 * 52

    def plate(corner):
        return at(evaluated, "c_miller - cgd(M9)", corner)

    assert plate("tt_27") == pytest.approx(typical, rel=1e-9)
    assert plate("ss_m40") == pytest.approx((1.1 * 1.5e-15 * 676 + 4.16e-15) * (1 + 3.6e-6 * -67 + 2e-9 * 67 ** 2),
                                            rel=1e-9)
    assert plate("ff_125") < typical < plate("ss_27")


# the check's reading of signoff's folder

def signoff_folder(tmp_path, netlist):
    """A signoff folder with a values.csv, and a report that names netlist's digest."""
    import hashlib

    folder = tmp_path / "signoff"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(
        {"inputs": {str(netlist): hashlib.sha256(netlist.read_bytes()).hexdigest()}}))
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    return folder


def test_samples_of_values_csv():
    found = check._samples(CASES / "values.csv")
    share, kind = found[("m10_share", "tt_27")]
    assert kind == "samples" and share == [30.0, 34.0, 31.0, 33.0]
    assert found[("offset", "tt_27")] == ([-9.0, 9.6], "3sigma")


def test_garbled_values_csv_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\narea,tt_27,,um2,schematic\nm10_share,tt_27 sample 1,nokit,%,schematic\n")
    with pytest.raises(RunError, match=r"values.csv:3: 'nokit' is not a number"):
        check._samples(path)
    path.write_text("row\nm10_share\n")
    with pytest.raises(RunError, match=r"values.csv:2: not a row of signoff's values"):
        check._samples(path)


def test_stale_or_missing_signoff_report_fails(evaluated, tmp_path):
    netlist = tmp_path / "ota_bulk.spice"
    netlist.write_text("* a netlist\n")
    folder = signoff_folder(tmp_path, netlist)
    text = (ROOT / DESCRIPTION).read_text()
    text = text.replace("report: build/signoff/ota_bulk/report.json", f"report: {folder}/report.json")
    text = text.replace("netlist: build/netlist/ota_bulk.spice", f"netlist: {netlist}")
    description = size.read(copied(tmp_path, text=text))
    checks = check.read_checks(description)
    netlist.write_text("* another netlist\n")
    with pytest.raises(RunError, match="signoff ran on another"):
        check._read_signoff(_with(evaluated, description), checks, SIZES)
    (folder / "report.json").unlink()
    with pytest.raises(RunError, match="report.json: .*signoff run leaves it"):
        check._read_signoff(_with(evaluated, description), checks, SIZES)


def test_signoff_figures_and_samples_are_read_from_its_folder(evaluated, tmp_path):
    netlist = tmp_path / "ota_bulk.spice"
    netlist.write_text("* a netlist\n")
    folder = signoff_folder(tmp_path, netlist)
    for number, corner in enumerate(evaluated.description.corners):
        log = folder / "spec" / "op" / corner.name / "run.log"
        log.parent.mkdir(parents=True)
        # each side's share, the lesser one first at every other corner
        sides = (30.0 + number, 31.0 + number) if number % 2 else (31.0 + number, 30.0 + number)
        log.write_text("".join(f"m10_share_pct = {value}\n" for value in sides))
    text = (ROOT / DESCRIPTION).read_text()
    text = text.replace("report: build/signoff/ota_bulk/report.json", f"report: {folder}/report.json")
    text = text.replace("netlist: build/netlist/ota_bulk.spice", f"netlist: {netlist}")
    start, end = text.index("    figures:\n      dc_gain_db:"), text.index("    samples:\n")
    text = text[:start] + "    figures:\n      m10_share_pct: {bench: op.m10_share_pct, unit: \"%\", within: 2 points}\n" \
        + text[end:]
    text = text.replace("corners: [tt_27, ss_m40], unit: \"%\"", "corners: [tt_27], unit: \"%\"")
    description = size.read(copied(tmp_path, text=text))
    found = check._read_signoff(_with(evaluated, description), check.read_checks(description), SIZES)
    shares = [item for item in found if item.what == "m10_share_pct"]
    assert [item.simulated for item in shares] == [30.0 + number for number in range(len(shares))]
    sigma = {item.what: item.simulated for item in found if item.what.startswith("sigma")}
    assert sigma["sigma_m10_share_pct"] == pytest.approx(statistics.stdev([30.0, 34.0, 31.0, 33.0]))
    assert sigma["sigma_vos_mv"] == pytest.approx((9.6 + 9.0) / 6)

    # a corner with one sampled value, and a log without the figure
    description = size.read(copied(tmp_path, text=text.replace("corners: [tt_27], unit: \"%\"",
                                                                "corners: [ss_m40], unit: \"%\"")))
    with pytest.raises(RunError, match="no samples of row m10_share at ss_m40"):
        check._read_signoff(_with(evaluated, description), check.read_checks(description), SIZES)
    (folder / "spec" / "op" / "ff_125" / "run.log").write_text("supply_ua = 10\n")
    description = size.read(copied(tmp_path, text=text))
    with pytest.raises(RunError, match="ff_125/run.log: signoff's op bench printed no m10_share_pct"):
        check._read_signoff(_with(evaluated, description), check.read_checks(description), SIZES)


def test_signoff_figures_are_those_of_the_committed_sizes(evaluated, tmp_path):
    sizes_copy = tmp_path / "other.sizes.yaml"
    sizes_copy.write_text(SIZES.read_text())
    checks = check.read_checks(evaluated.description)
    with pytest.raises(InputError, match="signoff's figures are those of the committed sizes") as error:
        check._read_signoff(evaluated, checks, sizes_copy)
    assert (ROOT / DESCRIPTION).read_text().splitlines()[error.value.line - 1].strip() == "signoff:"


def _with(block, description):
    import copy

    other = copy.copy(block)
    other.description = description
    other.path = description.path
    return other


@pytest.mark.parametrize("predicted, simulated, holds", [
    (57.1, 55.1, True),
    (57.2, 55.1, False),
    (53.1, 55.1, True),
    (53.0, 55.1, False),
])
def test_gain_within_2_db_both_ways(predicted, simulated, holds):
    # Within 2 dB, a prediction also lies on the bench's side of 55 dB wherever the bench is over 2 dB from it.
    tolerance = check.tolerance(Path("x.yaml"), _node("2 dB"), "dB")
    found = check._compare("dc_gain_db", "tt_27", predicted, simulated, tolerance, "dB", "loop", Path("x.spice"),
                           Path("."), Path("x"))
    assert found.holds is holds


def test_listed_misses_against_pending(evaluated, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("analogsizer:prediction:ota_bulk:dc_gain_db   misses at tt_125 and ff_125\n"
                       "analogsizer:prediction:ota_bulk:ugf_khz      misses at ss_125\n")
    path = copied(tmp_path, "    pending: signoff/pending", f"    pending: {pending}")
    block = _with(evaluated, size.read(path))
    made = [check.Comparison("dc_gain_db", corner, 1.0, 2.0, "2 dB", False) for corner in ("tt_125", "ss_125")]
    made.append(check.Comparison("supply_ua", "tt_27", 1.0, 1.0, "10 %", True))
    unlisted, stale = check.listed(block, made)
    assert [(item.what, item.corner) for item in unlisted] == [("dc_gain_db", "ss_125")]
    assert stale == ["analogsizer:prediction:ota_bulk:ugf_khz"]


def test_points_tolerance():
    tolerance = check.tolerance(Path("x.yaml"), _node("2 points"), "%")
    assert tolerance.holds(33.9, 32.0) and not tolerance.holds(34.1, 32.0) and not tolerance.holds(29.9, 32.0)


def _node(text):
    import yaml

    return yaml.compose(f"{text}\n")


# M10's share sample by sample

SHARE_SEEDS = range(1, 9)
SHARE_DEVICES = {"M4": "s45", "M5": "s45", "M6": "s6", "M7": "s7", "M8": "s8", "M9": "s9", "M10": "s10"}


def share_deck(tmp_path):
    """The op bench with a .control that prints the threshold shift that the sample drew in each device of M4 to
    M10 and M10's share of each side."""
    text = (ROOT / "benches" / "ota_bulk" / "op.spice").read_text()
    lines = ["op"]
    for device, _ in SHARE_DEVICES.items():
        model = "nsg13_lv_pmos" if device in ("M4", "M5", "M7") else "nsg13_lv_nmos"
        for side in "ab":
            lines.append(f"let dvt_{device.lower()}{side} = @n.xdut.x{device.lower()}{side}.{model}[delvto]")
    lines.append("let share_a = 100 * @n.xdut.xm10a.nsg13_lv_nmos[ids] / @n.xdut.xm9a.nsg13_lv_nmos[ids]")
    lines.append("let share_b = 100 * @n.xdut.xm10b.nsg13_lv_nmos[ids] / @n.xdut.xm9b.nsg13_lv_nmos[ids]")
    lines.append("print " + " ".join(f"dvt_{device.lower()}{side}" for device in SHARE_DEVICES for side in "ab")
                 + " share_a share_b")
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    deck = tmp_path / "share_samples.spice"
    deck.write_text(re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", lambda _: control, text, count=1))
    return deck


def test_share_of_each_sample_against_its_drawn_thresholds(evaluated, tmp_path):
    # The kit draws a threshold shift for each device; the description's coefficients turn the shifts of M4 to M10
    # into each side's share, which ngspice then gives with every device of the block mismatched.
    from analogsizer.ngspice import figures, run_bench

    deck = share_deck(tmp_path)
    names = [f"dvt_{device.lower()}{side}" for device in SHARE_DEVICES for side in "ab"] + ["share_a", "share_b"]
    # each change is taken from ngspice's own share without mismatch, which make prediction holds to the nominal
    unmatched = figures(run_bench(deck, tmp_path / "nominal", [ROOT / "build" / "netlist" / "ota_bulk.spice"]),
                        tmp_path / "nominal", ["share_a", "share_b"])
    per_ampere = 100 / at(evaluated, "id(M7)")
    predicted, simulated = [], []
    for seed in SHARE_SEEDS:
        folder = tmp_path / f"seed_{seed}"
        found = figures(run_bench(deck, folder, [ROOT / "build" / "netlist" / "ota_bulk.spice"], seed=seed), folder,
                        names)
        for side, other in (("a", "b"), ("b", "a")):
            # a positive shift lowers the current of either kind of device
            change = sum(-at(evaluated, f"gm({device})") * per_ampere
                         * (at(evaluated, f"{prefix}_same") * found[f"dvt_{device.lower()}{side}"]
                            + at(evaluated, f"{prefix}_other") * found[f"dvt_{device.lower()}{other}"])
                         for device, prefix in SHARE_DEVICES.items())
            predicted.append(change)
            simulated.append(found[f"share_{side}"] - unmatched[f"share_{side}"])
    predicted, simulated = np.array(predicted), np.array(simulated)
    slope = float(predicted @ simulated / (predicted @ predicted))
    # the rest is mostly the first stage's and the CMFB's mismatch, which the share's sigma leaves out
    residual = predicted - simulated
    assert 0.8 <= slope <= 1.25, (predicted, simulated)
    assert np.sqrt(np.mean(residual ** 2)) <= 0.5 and np.abs(residual).max() <= 1.0, (predicted, simulated)


# the offset sample by sample

OFFSET_SEEDS = range(1, 9)
STAGE_UNITS = {"M1": 1, "M2": 1, "M3": 4}


def offset_deck(tmp_path):
    """The offset bench with a .control that prints the threshold shift that the sample drew in each device of the
    first stage and the offset."""
    text = (ROOT / "benches" / "ota_bulk" / "offset.spice").read_text()
    lines = ["op", "let vos_mv = 1e3 * (v(inp) - v(inn))"]
    names = []
    for device, units in STAGE_UNITS.items():
        model = "nsg13_lv_pmos" if device == "M1" else "nsg13_lv_nmos"
        for side in "ab":
            for unit in ([""] if units == 1 else range(1, units + 1)):
                name = f"dvt_{device.lower()}{side}{unit}"
                lines.append(f"let {name} = @n.xdut.x1.x{device.lower()}{side}{unit}.{model}[delvto]")
                names.append(name)
    lines.append("print vos_mv " + " ".join(names))
    deck = tmp_path / "offset_samples.spice"
    deck.write_text(re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", lambda _: ".control\n" + "\n".join(lines) + "\n.endc",
                           text, count=1))
    return deck, names


def test_offset_of_each_sample_against_its_drawn_thresholds(evaluated, tmp_path):
    # Each side's threshold shifts of M1, M2 and M3 (the mean of M3's units) over gmb1 give the offset, the sense
    # of each from the device: a positive shift lowers M1A's current, so VINP must fall, and lowers M2A's or M3A's,
    # so V1P rises and VINP must rise with it.
    from analogsizer.ngspice import figures, run_bench

    deck, names = offset_deck(tmp_path)
    netlist = [ROOT / "build" / "netlist" / "ota_bulk.spice"]
    unmatched = figures(run_bench(deck, tmp_path / "nominal", netlist), tmp_path / "nominal", ["vos_mv"])["vos_mv"]
    sense = {"M1": -1, "M2": 1, "M3": 1}
    predicted, simulated = [], []
    for seed in OFFSET_SEEDS:
        folder = tmp_path / f"seed_{seed}"
        found = figures(run_bench(deck, folder, netlist, seed=seed), folder, ["vos_mv", *names])
        offset = 0.0
        for device, units in STAGE_UNITS.items():
            shift = {side: np.mean([found[name] for name in names if name.startswith(f"dvt_{device.lower()}{side}")])
                     for side in "ab"}
            offset += sense[device] * at(evaluated, f"gm({device})") * (shift["a"] - shift["b"])
        predicted.append(1e3 * offset / at(evaluated, "gmb(M1)"))
        simulated.append(found["vos_mv"] - unmatched)
    predicted, simulated = np.array(predicted), np.array(simulated)
    slope = float(predicted @ simulated / (predicted @ predicted))
    # the rest is the mismatch of the stages after the first, which sigma_vos_mv leaves out
    residual = predicted - simulated
    assert 0.8 <= slope <= 1.25, (predicted, simulated)
    assert np.sqrt(np.mean(residual ** 2)) <= 0.5 * np.sqrt(np.mean(simulated ** 2)), (predicted, simulated)


@pytest.mark.parametrize("old, new, message", [
    ("{bench: loop.dc_gain_db,", "{bench: loopdc_gain_db,", "must be BENCH.NAME as signoff's benches print it"),
    ("corners: [tt_27, ss_m40]", "corners: [tt_27, nokit_27]", "corners must list some of"),
    ("gds: build/gds/ota_bulk_stage1.gds", "gds: build/gds/ota_bulk_stage1.txt", "must be the path of a .gds file"),
    ("within: 2 points}", "within: 2 nokit}", "within: '2 nokit' must be a share in %"),
    ("    pending: signoff/pending\n", "", "check: signoff: missing pending"),
])
def test_bad_check_entry_names_the_file_and_line(tmp_path, old, new, message):
    path = copied(tmp_path, old, new)
    with pytest.raises(InputError, match=message) as error:
        check.read_checks(size.read(path))
    assert error.value.path == str(path)
    line = path.read_text().splitlines()[error.value.line - 1]
    assert (new.strip() or "signoff:") in line
