"""analogsizer size on the first stage, against ngspice, the built sizes and bad inputs."""

import contextlib
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from analogsizer import limits, size, sizes
from analogsizer.errors import InputError
from analogsizer.ngspice import figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "size"
STAGE = ROOT / "blocks" / "ota_bulk_stage1.yaml"
BUILT = ROOT / "blocks" / "ota_bulk.sizes.yaml"
LATCH = CASES / "stage1_latch.yaml"
LATCH_SIZES = CASES / "stage1_latch.sizes.yaml"
LATCH_DECK = CASES / "stage1_latch.spice"
STAGE_DEVICES = ("M1A", "M1B", "M2A", "M2B", "M3A", "M3B")
UNTOUCHED = "an older output that an error must leave as it is\n"

# corners of the latch case, with the sign of G1 at each
LATCH_CORNERS = [("tt_27", ("tt", 27, 1.2), 1), ("tt_m40", ("tt", -40, 1.2), -1), ("ss_m40", ("ss", -40, 1.2), -1)]
LATCH_FIGURES = ("gds1", "gm2", "gds2", "gds3", "gm3", "gmb3", "split_v", "gdm")


# copies of a description

def placed(text, folder, name="ota_bulk_stage1.yaml"):
    """A copy of a description in folder that reads the repository's limits and tables and writes its sizes file
    into folder. Every line keeps its number."""
    assert not re.search(r"(?m)^tables:", text)
    text = text.replace("limits: signoff/", f"limits: {ROOT}/signoff/")
    text = re.sub(r"(?m)^sizes: build/size/", f"sizes: {folder}/", text)
    path = folder / name
    path.write_text(text + f"tables: {ROOT}/build/lut\n")
    return path


def edited(old, new, text=None):
    text = STAGE.read_text() if text is None else text
    assert text.count(old) == 1, f"{old!r} should be in the text once"
    return text.replace(old, new)


def line_of(text, start):
    """Number of the first line that starts with start, indentation aside."""
    return next(number for number, line in enumerate(text.splitlines(), 1) if line.lstrip().startswith(start))


def command(arguments, cwd):
    # Put the checkout first on the path, because outside it `-m analogsizer` can import another installed copy.
    paths = [str(ROOT), *filter(None, [os.environ.get("PYTHONPATH")])]
    return subprocess.run([sys.executable, "-m", "analogsizer", "size", *map(str, arguments)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, cwd=cwd,
                          env={**os.environ, "PYTHONPATH": os.pathsep.join(paths)})


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    return size.open_tables(size.read(placed(STAGE.read_text(), folder)))


# design review R1: M2's bulk on VSS latches at -40 C

@pytest.fixture(scope="module")
def latch(tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    with contextlib.chdir(folder):
        block = size.main(placed(LATCH.read_text(), folder, LATCH.name), evaluate=LATCH_SIZES, tables=tables)
    return block, folder


def simulated(folder, corner):
    """G1 of one side from the PSP operating point at split zero, and the deck's other figures."""
    drawn = sizes.read(LATCH_SIZES)
    params = {}
    for index, name in (("1", "M1A"), ("2", "M2A"), ("3", "M3A")):
        device = drawn[name]
        assert device.units == 1, "the deck draws one unit of each device"
        params.update({f"w{index}": f"{device.w:g}u", f"l{index}": f"{device.l:g}u", f"ng{index}": device.ng})
    values = figures(run_bench(LATCH_DECK, folder, [], corner, params), LATCH_DECK, LATCH_FIGURES)

    # M2's bulk sits on VSS and does not move with V1, so gmb2 is not part of G1.
    g1 = values["gm2"] + values["gds1"] + values["gds2"] + values["gds3"] - values["gm3"] - values["gmb3"]
    return g1, values


@pytest.mark.parametrize("name, corner, sign", LATCH_CORNERS, ids=[name for name, _, _ in LATCH_CORNERS])
def test_latch_case_against_ngspice(latch, tmp_path, name, corner, sign):
    block, _ = latch
    g1, values = simulated(tmp_path, corner)
    assert abs(values["split_v"]) < 1e-6
    assert values["gdm"] == pytest.approx(g1, rel=0.01)
    assert sign * g1 > 0

    predicted = block.at("g1")[name]
    assert sign * predicted > 0
    assert predicted == pytest.approx(g1, rel=0.10)


def test_latch_case_fails_the_margin_row(latch):
    block, folder = latch
    [(constraint, corner, value, margin)] = block.constraints()
    assert (constraint.row.name, corner) == ("stage1_margin", "ss_m40")
    assert value < 0 and margin < 0
    assert "| stage1_margin |" in (folder / block.report_path).read_text()


# sizing from the start values

def test_start_values_give_the_built_stage(tables, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    block = size.main(placed(STAGE.read_text(), tmp_path), tables=tables)
    written, built = sizes.read(tmp_path / "ota_bulk_stage1.sizes.yaml"), sizes.read(BUILT)
    assert set(written) == set(STAGE_DEVICES)
    for name in STAGE_DEVICES:
        assert written[name].w == pytest.approx(built[name].w, rel=0.05), name
        assert (written[name].model, written[name].l, written[name].ng, written[name].units, written[name].cell) \
            == (built[name].model, built[name].l, built[name].ng, built[name].units, built[name].cell), name
    assert (tmp_path / block.report_path).is_file()


def test_command_sizes_the_stage(tmp_path):
    result = command([placed(STAGE.read_text(), tmp_path)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "row stage1_margin holds" in result.stdout
    assert set(sizes.read(tmp_path / "ota_bulk_stage1.sizes.yaml")) == set(STAGE_DEVICES)
    assert "| stage1_margin |" in (tmp_path / "build" / "size" / "ota_bulk_stage1.md").read_text()


def test_command_evaluates_without_writing_sizes(tmp_path):
    description = placed(STAGE.read_text(), tmp_path)
    (tmp_path / "ota_bulk_stage1.sizes.yaml").write_text(UNTOUCHED)
    result = command([description, "--evaluate", BUILT], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "row stage1_margin holds" in result.stdout
    assert (tmp_path / "ota_bulk_stage1.sizes.yaml").read_text() == UNTOUCHED
    assert f"geometry of {BUILT}" in (tmp_path / "build" / "size" / "ota_bulk_stage1.md").read_text()


# the worst corner of a row

def constraint(low=None, high=None, guard=1.0):
    row = limits.Row("nokit_row", "nokit.figure", low, high, "%", False)
    return size.Constraint(row, size.Expression("figure", 1, frozenset({"figure"})), guard, 1)


@pytest.mark.parametrize("values", [{"tt_27": 5.0, "ss_m40": 3.5}, {"ss_m40": 3.5, "tt_27": 5.0}])
def test_least_limit_takes_the_lowest_corner(values):
    corner, value, margin = size.worst(constraint(low=2.0), values)
    assert (corner, value) == ("ss_m40", 3.5)
    assert margin == pytest.approx(0.5)


@pytest.mark.parametrize("values", [{"tt_27": 12.0, "ff_125": 13.5}, {"ff_125": 13.5, "tt_27": 12.0}])
def test_greatest_limit_takes_the_highest_corner(values):
    corner, value, margin = size.worst(constraint(high=15.0), values)
    assert (corner, value) == ("ff_125", 13.5)
    assert margin == pytest.approx(0.5)


@pytest.mark.parametrize("values, expected", [
    ({"tt_27": -17.0, "ff_125": 16.0}, ("tt_27", -17.0, 1.0)),
    ({"ff_125": 16.0, "tt_27": -17.0}, ("tt_27", -17.0, 1.0)),
    ({"tt_27": -10.0, "ff_125": 17.5}, ("ff_125", 17.5, 0.5)),
    ({"ff_125": 17.5, "tt_27": -10.0}, ("ff_125", 17.5, 0.5)),
])
def test_row_with_both_limits_takes_the_nearer_side(values, expected):
    corner, value, margin = size.worst(constraint(low=-20.0, high=20.0, guard=2.0), values)
    assert (corner, value) == expected[:2]
    assert margin == pytest.approx(expected[2])


@pytest.mark.parametrize("low, high, value, margin", [
    (2.0, None, 3.0 + 1e-6, 1e-6),
    (2.0, None, 3.0, 0.0),
    (2.0, None, 3.0 - 1e-6, -1e-6),
    (2.0, None, 2.5, -0.5),  # inside the limit, short of the guard
    (None, 15.0, 14.0 - 1e-6, 1e-6),
    (None, 15.0, 14.0, 0.0),
    (None, 15.0, 14.0 + 1e-6, -1e-6),
    (None, 15.0, 14.5, -0.5),
])
def test_margin_is_measured_from_limit_and_guard(low, high, value, margin):
    found = size.worst(constraint(low, high), {"tt_27": value})[2]
    assert found == pytest.approx(margin, abs=1e-9)
    assert (found > 0, found < 0) == (margin > 0, margin < 0)


def test_worst_of_no_corner_is_refused():
    with pytest.raises(ValueError, match="no corner"):
        size.worst(constraint(low=2.0), {})


# bad inputs: each case gives (description, --evaluate or None, faulty file, line, words of the message)

def stage_case(folder, old, new, start, words, evaluate=None):
    text = edited(old, new)
    return placed(text, folder), evaluate, None, line_of(text, start), words


def undefined_name(folder):
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: gmb(M1) / g9", "a1:", ["figure a1", "name 'g9' is not defined"])


def syntax_error(folder):
    return stage_case(folder, "alpha: (gm(M3) + gmb(M3)) / gm(M2)", "alpha: (gm(M3) + gmb(M3) / gm(M2)", "alpha:",
                      ["figure alpha", "syntax error"])


def division_at_one_corner(folder):
    # With the built sizes V1 reaches 0.3 V at ss_m40 alone (0.304 V, the next is 0.287 V at sf_m40).
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: 1 / minimum(v1 - 0.3, 0)", "a1:",
                      ["figure a1", "division by zero at ss_m40"], BUILT)


def division_everywhere(folder):
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: gmb(M1) / (vdd - 1.2)", "a1:", ["figure a1", "division by zero"])


def scalar_division(folder):
    # i1 is a plain float, so this zero is met by the interpreter and not by NumPy.
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: 1 / (i1 - 0.7e-6)", "a1:", ["figure a1", "division by zero"])


def unknown_model(folder):
    return stage_case(folder, "[M2A, M2B]\n    model: sg13_lv_nmos", "[M2A, M2B]\n    model: nokit_nmos",
                      "model: nokit_nmos", ["M2: unknown model 'nokit_nmos'"])


def bracket_off_the_axes(folder):
    return stage_case(folder, "between: [0.025, 0.6]", "between: [0.025, 0.7]", "v1:",
                      ["node v1", "vbs of M2 at 0.7 V", "outside the table's -0.6 to 0.6 V"], BUILT)


def bracket_off_the_axes_when_sizing(folder):
    return stage_case(folder, "between: [0.025, 0.6]", "between: [0.025, 0.7]", "v1:",
                      ["node v1", "vbs of M2 at 0.7 V", "outside the table's -0.6 to 0.6 V"])


def bracket_without_zero(folder):
    # V1 sits at 0.304 V at ss_m40 with the built sizes, and below 0.29 V at every other corner.
    return stage_case(folder, "between: [0.025, 0.6]", "between: [0.025, 0.3]", "v1:",
                      ["node v1", "no zero", "ss_m40"], BUILT)


def bracket_without_zero_when_sizing(folder):
    # The widths are set at tt and 27 C alone, where V1 sits at 0.238 V.
    return stage_case(folder, "between: [0.025, 0.6]", "between: [0.025, 0.1]", "v1:",
                      ["node v1", "no zero", "at tt_27"])


def bulk_past_the_table_at_one_corner(folder):
    # V1 + 0.3 V passes the table's 0.6 V of VBS at ss_m40 alone, in M2's lookup of figure a1.
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: gmb(M2, vbs=v1 + 0.3) / g1", "a1:",
                      ["figure a1", "M2", "vbs = 0.6038", "outside the table's -0.6 to 0.6 V", "ss_m40"], BUILT)


def length_past_the_table(folder):
    text = BUILT.read_text().replace("w: 2.64, l: 10,", "w: 2.64, l: 12.0,")
    assert text.count("l: 12.0") == 2
    evaluate = folder / "long_m2.sizes.yaml"
    evaluate.write_text(text)
    return placed(STAGE.read_text(), folder), evaluate, evaluate, line_of(text, "M2A:"), ["M2A", "l = 12"]


def no_fingers(folder):
    return stage_case(folder, "fingers: 4", "fingers: 0", "M2:", ["M2: 0 fingers", "at least one"])


def current_no_gate_can_carry(folder):
    # 1 A through M2 is past the top of the table's VGS at every corner.
    return stage_case(folder, "a1: gmb(M1) / g1", "a1: vgs(M2, 1.0)", "a1:",
                      ["figure a1", "M2: no VGS carries 1 A", "at every corner"], BUILT)


def missing_limits(folder):
    return stage_case(folder, "limits: signoff/ota_bulk.limits.toml", "limits: signoff/nokit.limits.toml", "limits:",
                      ["nokit.limits.toml", "no such limits file"])


def garbled_yaml(folder):
    return stage_case(folder, "vbs: vdd - vcm\n", "vbs: vdd - vcm: 1\n", "vbs: vdd - vcm: 1", ["not YAML"])


def sizes_without_a_device(folder):
    text = "".join(line for line in BUILT.read_text().splitlines(True) if not line.startswith("  M3B:"))
    evaluate = folder / "no_m3b.sizes.yaml"
    evaluate.write_text(text)
    return placed(STAGE.read_text(), folder), evaluate, evaluate, line_of(text, "devices:"), ["M3B", "'s M3 is missing"]


BAD = [undefined_name, syntax_error, division_at_one_corner, division_everywhere, scalar_division, unknown_model,
       bracket_off_the_axes, bracket_off_the_axes_when_sizing, bracket_without_zero, bracket_without_zero_when_sizing,
       bulk_past_the_table_at_one_corner,
       length_past_the_table,
       no_fingers, current_no_gate_can_carry, missing_limits, garbled_yaml, sizes_without_a_device]
THROUGH_COMMAND = [syntax_error, unknown_model, missing_limits, garbled_yaml, division_at_one_corner]


def outputs(folder):
    """The sentinel sizes file and report, in place before a failing run."""
    report = folder / "build" / "size" / "ota_bulk_stage1.md"
    report.parent.mkdir(parents=True)
    for path in (folder / "ota_bulk_stage1.sizes.yaml", report):
        path.write_text(UNTOUCHED)
    return sorted(path.relative_to(folder) for path in folder.rglob("*"))


def untouched(folder, before):
    assert sorted(path.relative_to(folder) for path in folder.rglob("*")) == before
    for path in (folder / "ota_bulk_stage1.sizes.yaml", folder / "build" / "size" / "ota_bulk_stage1.md"):
        assert path.read_text() == UNTOUCHED


@pytest.mark.parametrize("case", BAD, ids=lambda case: case.__name__)
def test_bad_input_names_file_and_line(tables, tmp_path, monkeypatch, case):
    monkeypatch.chdir(tmp_path)
    description, evaluate, faulty, line, words = case(tmp_path)
    before = outputs(tmp_path)
    with pytest.raises(InputError) as caught:
        size.main(description, evaluate=evaluate, tables=tables)
    assert (caught.value.path, caught.value.line) == (str(faulty or description), line), str(caught.value)
    for word in words:
        assert word in caught.value.message
    untouched(tmp_path, before)


OUT_OF_REACH = [("open('nokit.txt')", "open"), ("__import__('os').getcwd()", "__import__"), ("os.getcwd()", "os")]


@pytest.mark.parametrize("expression, name", OUT_OF_REACH, ids=[name for _, name in OUT_OF_REACH])
def test_names_out_of_reach_are_undefined(tables, tmp_path, monkeypatch, expression, name):
    monkeypatch.chdir(tmp_path)
    description, evaluate, _, line, _ = stage_case(tmp_path, "a1: gmb(M1) / g1", f"a1: {expression}", "a1:", [])
    before = outputs(tmp_path)
    with pytest.raises(InputError) as caught:
        size.main(description, evaluate=evaluate, tables=tables)
    assert (caught.value.path, caught.value.line) == (str(description), line)
    assert f"name '{name}' is not defined" in caught.value.message
    untouched(tmp_path, before)


@pytest.mark.parametrize("case", THROUGH_COMMAND, ids=lambda case: case.__name__)
def test_command_exits_2_on_bad_input(tmp_path, case):
    description, evaluate, faulty, line, words = case(tmp_path)
    before = outputs(tmp_path)
    result = command([description, *(["--evaluate", evaluate] if evaluate else [])], tmp_path)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"analogsizer: {faulty or description}:{line}: "), result.stderr
    for word in words:
        assert word in result.stderr
    assert result.stdout == ""
    untouched(tmp_path, before)


def test_a_number_without_a_point_is_a_number(tmp_path):
    # YAML 1.1 reads 2e-6 as text.
    description = placed(edited("max: 2.0e-6}", "max: 2e-6}"), tmp_path)
    assert size.read(description).variables["i1"].high == 2e-6
