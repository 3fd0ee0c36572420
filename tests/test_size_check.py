"""analogsizer size --check on the first stage, and the sizer's sigma of m1 against signoff's mismatch samples."""

import contextlib
import copy
import csv
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import pytest

from analogsizer import check, limits, size
from analogsizer.errors import InputError
from analogsizer.ngspice import RunError

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = Path("blocks/ota_bulk_stage1.yaml")
SIZES = Path("blocks/ota_bulk.sizes.yaml")
REPORT = ROOT / "build" / "size" / "ota_bulk_stage1.md"
COMMAND = [sys.executable, "-m", "analogsizer", "size", str(DESCRIPTION), "--evaluate", str(SIZES), "--check"]
TIMEOUT_S = 600

CORNERS = [corner.name for corner in limits.corners(ROOT / "signoff" / "ota_bulk.limits.toml")]
TT = ("tt_m40", "tt_27", "tt_125")
# what: (tolerance as the report writes it, absolute limit in the figure's unit or None, share of ngspice's figure)
FIGURES = {"v1": ("1 mV", 1e-3, None), "g1": ("10 %", None, 0.10), "m1": ("10 %", None, 0.10)}
DEVICES = ("M1", "M2", "M3")
QUANTITIES = ("id", "gm", "gmb", "gds")
DEVICE_SHARE = 0.10

# listed misses of the check, (what, corner): the figures
LISTED_MISSES = {}

# The Pelgrom sigma of m1 against the sample sigma of 40 of signoff's fixed draws on the schematic, within 25 % of
# the sampled sigma.
SIGMA_SHARE = 0.25
SIGMA_CORNERS = ("tt_27", "ff_m40")
SAMPLES = 40
SIGMA_MISSES = {
    ("tt_27",): "sigma_m1 1.115 % against 0.7537 % over 40 samples, +47.9 % of the sampled sigma",
    ("ff_m40",): "sigma_m1 1.42 % against 0.9761 % over 40 samples, +45.5 % of the sampled sigma",
}


def listed(cases, misses):
    """pytest params of the cases, each listed miss marked as a strict xfail with its figures."""
    for case in cases:
        marks = ([pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss: {misses[case]}")]
                 if case in misses else [])
        yield pytest.param(*case, marks=marks, id="-".join(case).replace(" ", "_"))


def table(text, heading):
    """The rows of the table under a heading of the report, each a dict by the table's header."""
    lines = text.partition(f"\n{heading}\n")[2].splitlines()
    start = next((number for number, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        pytest.fail(f"{REPORT} has no table under {heading!r}")
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return [dict(zip(rows[0], cells)) for cells in rows[2:]]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


# the committed stage

@pytest.fixture(scope="module")
def checked():
    """The command's result, and its report's comparisons {(what, corner): row} and figures {corner: row}."""
    started = time.time()
    try:
        result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(COMMAND)} did not finish in {TIMEOUT_S} s")
    # An older report must not stand in for this run's.
    if not REPORT.is_file() or REPORT.stat().st_mtime < started - 1:
        pytest.fail(f"{' '.join(COMMAND)} wrote no {REPORT}: {result.stderr}")
    text = REPORT.read_text()
    comparisons = {(row["what"], row["corner"]): row for row in table(text, "## Check against ngspice")}
    figures = {row["corner"]: row for row in table(text, "## Nodes and figures at each corner")}
    return result, text, comparisons, figures


def test_check_exits_0_with_no_miss(checked):
    result, text, comparisons, _ = checked
    assert result.returncode == 0, result.stdout + result.stderr
    count = 3 * len(CORNERS) + len(DEVICES) * len(QUANTITIES) * len(TT)
    assert f"analogsizer size: {count} comparisons against ngspice, 0 misses" in result.stdout
    assert f"{count} comparisons, 0 misses." in text
    assert len(comparisons) == count


@pytest.mark.parametrize("what, corner", list(listed([(what, corner) for what in FIGURES for corner in CORNERS],
                                                     LISTED_MISSES)))
def test_figure_against_the_bench(checked, what, corner):
    row = checked[2][(what, corner)]
    text, absolute, share = FIGURES[what]
    assert row["within"] == text
    predicted, simulated = float(row["predicted"]), float(row["simulated"])
    limit = absolute if absolute is not None else share * abs(simulated)
    assert abs(simulated - predicted) <= limit, f"{what} at {corner}: {row['difference']}"
    assert row["holds"] == "yes"


@pytest.mark.parametrize("what, corner", list(listed([(f"{device} {quantity}", corner) for device in DEVICES
                                                      for quantity in QUANTITIES for corner in TT], LISTED_MISSES)))
def test_device_against_its_operating_point(checked, what, corner):
    row = checked[2][(what, corner)]
    assert row["within"] == "10 %"
    assert row["simulated as"].startswith("PSP op of ")
    predicted, simulated = float(row["predicted"]), float(row["simulated"])
    assert abs(simulated - predicted) <= DEVICE_SHARE * abs(simulated), f"{what} at {corner}: {row['difference']}"
    assert row["holds"] == "yes"


def test_operating_point_sums_the_units_of_one_side(checked):
    assert checked[2][("M3 id", "tt_27")]["simulated as"] == "PSP op of xm3a1, xm3a2, xm3a3, xm3a4"
    assert checked[2][("M2 id", "tt_27")]["simulated as"] == "PSP op of xm2a"


# the sigma of m1

@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    """{corner: [margin_pct of each sample]} from signoff's 40 mismatch samples of the stage1 bench."""
    out = tmp_path_factory.mktemp("signoff")
    command = ["signoff", "sim", "signoff/ota_bulk.toml", "stage1", "--corner", ",".join(SIGMA_CORNERS),
               "--schematic", "--samples", str(SAMPLES), "-j", "2", "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        pytest.fail("signoff is not on the PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not finish in {TIMEOUT_S} s")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited with {result.returncode}: {result.stdout[-2000:]}{result.stderr}")
    values = out / "spec" / "values.csv"
    if not values.is_file():
        pytest.fail(f"{' '.join(command)} left no {values}")
    found = {corner: {} for corner in SIGMA_CORNERS}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            sample = re.fullmatch(r"(\w+) sample (\d+)", row["where"])
            if row["row"] == "stage1_margin" and sample and sample[1] in found:
                found[sample[1]][int(sample[2])] = float(row["value"])
    for corner, samples in found.items():
        if sorted(samples) != list(range(1, SAMPLES + 1)):
            pytest.fail(f"{values} holds samples {sorted(samples)} of stage1_margin at {corner}, not 1 to {SAMPLES}")
    return {corner: list(samples.values()) for corner, samples in found.items()}


@pytest.mark.parametrize("corner", list(listed([(corner,) for corner in SIGMA_CORNERS], SIGMA_MISSES)))
def test_sigma_of_the_margin_against_the_samples(checked, sampled, corner):
    predicted = float(checked[3][corner]["sigma_m1"])
    simulated = statistics.stdev(sampled[corner])
    assert abs(predicted - simulated) <= SIGMA_SHARE * simulated, \
        f"sigma_m1 {predicted:.4g} % against {simulated:.4g} % over {SAMPLES} samples at {corner}, " \
        f"{100 * (predicted / simulated - 1):+.1f} % of the sampled sigma"


# failures: each must be an error that says what went wrong, never a pass

@pytest.fixture(scope="module")
def evaluated():
    """The committed stage evaluated in this process, for checks that run into a build folder of the test's own."""
    with contextlib.chdir(ROOT):
        description = size.read(DESCRIPTION)
        tables = size.open_tables(description)
        return size.Block(description, tables, size.drawn(description, SIZES, tables)).run()


def changed(tmp_path, source, old, new):
    """A copy of source in tmp_path with old replaced by new, once."""
    text = Path(source).read_text()
    assert text.count(old) == 1, f"{source} should hold {old!r} once"
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def run_with(block, description_path, sizes_path, build):
    """check.run on the evaluated stage with another description's check section."""
    other = copy.copy(block)
    other.description = size.read(description_path)
    other.path = other.description.path
    return check.run(other, sizes_path, build)


def test_missing_bench_deck_names_the_line(evaluated, tmp_path):
    path = changed(tmp_path, DESCRIPTION, "bench: benches/ota_bulk/stage1.spice", "bench: benches/nokit.spice")
    with pytest.raises(InputError, match=r"check: bench: no such bench deck benches/nokit.spice") as error:
        run_with(evaluated, path, SIZES, tmp_path / "build")
    assert error.value.path == str(path)
    assert path.read_text().splitlines()[error.value.line - 1].strip() == "bench: benches/nokit.spice"
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("old, new, message", [
    ("within: 1 mV", "within: 1 nokit", "within: '1 nokit' must be a share in % of ngspice's figure"),
    ("bench: v1_v,", "bench: v1_v, slope: 1,", "check v1: unknown slope"),
    ("replica: {XMR: M1}", "replica: {XNOKIT: M1}", "replica XNOKIT: .* has no line XNOKIT"),
    ("corners: [tt_m40, tt_27, tt_125]", "corners: [tt_m40, nokit_27]", "devices: corners must list some of"),
    ("    m1: {", "    nokit: {", "check: nokit is no node or figure of the description"),
])
def test_bad_entry_names_the_file_and_line(evaluated, tmp_path, old, new, message):
    path = changed(tmp_path, DESCRIPTION, old, new)
    with pytest.raises(InputError, match=message) as error:
        run_with(evaluated, path, SIZES, tmp_path / "build")
    assert error.value.path == str(path)
    assert new.strip() in path.read_text().splitlines()[error.value.line - 1]


def test_no_check_section_is_an_error(evaluated, tmp_path):
    path = tmp_path / DESCRIPTION.name
    path.write_text(DESCRIPTION.read_text().partition("\ncheck:")[0] + "\n")
    with pytest.raises(InputError, match="there is no check section"):
        run_with(evaluated, path, SIZES, tmp_path / "build")


def test_missing_bench_figure_fails_the_run(evaluated, tmp_path):
    path = changed(tmp_path, DESCRIPTION, "bench: margin_pct", "bench: nokit_pct")
    with pytest.raises(RunError, match="ngspice printed no nokit_pct"):
        run_with(evaluated, path, SIZES, tmp_path / "build")


def test_miss_is_counted_and_marked(evaluated, tmp_path):
    path = changed(tmp_path, DESCRIPTION, "within: 1 mV", "within: 0.01 mV")
    comparisons = run_with(evaluated, path, SIZES, tmp_path / "build")
    missed = check.misses(comparisons)
    assert missed and all(item.what == "v1" for item in missed)
    text = check.markdown(comparisons)
    assert f"{len(comparisons)} comparisons, {len(missed)} misses." in text
    assert text.count(" | no |") == len(missed)


def test_unknown_model_in_the_sizes_is_refused(evaluated, tmp_path):
    sizes = changed(tmp_path, SIZES, "M2A: {model: sg13_lv_nmos", "M2A: {model: nokit_nmos")
    with pytest.raises(InputError, match="unknown model 'nokit_nmos'"):
        size.main(DESCRIPTION, evaluate=sizes, check=True, tables=evaluated.tables)


def test_sizes_of_another_file_are_netlisted_by_xschem(evaluated, checked, tmp_path):
    sizes = tmp_path / "stage1.sizes.yaml"
    sizes.write_text(SIZES.read_text())
    comparisons = check.run(evaluated, sizes, tmp_path / "build")
    assert all(item.netlist == tmp_path / "build" / "netlist" / "ota_bulk_stage1.spice" for item in comparisons)
    for item in comparisons:
        row = checked[2][(item.what, item.corner)]
        assert item.simulated == pytest.approx(float(row["simulated"]), rel=1e-5)


@pytest.mark.parametrize("tool, sizes", [("xschem", "copy"), ("ngspice", SIZES)], ids=["no_xschem", "no_ngspice"])
def test_missing_tool_fails(evaluated, tmp_path, monkeypatch, tool, sizes):
    # a PATH that holds every tool of the check but one
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("xschem", "ngspice"):
        found = shutil.which(name)
        if found is None:
            pytest.fail(f"{name} is not on the PATH")
        if name != tool:
            (tools / name).symlink_to(found)
    monkeypatch.setenv("PATH", str(tools))
    if sizes == "copy":
        sizes = tmp_path / "stage1.sizes.yaml"
        sizes.write_text(SIZES.read_text())
    with pytest.raises(RunError, match=f"{tool} is not on the PATH"):
        check.run(evaluated, sizes, tmp_path / "build")


def test_run_that_fails_after_its_figures_exits_1(tmp_path):
    # The bench prints every compared figure before its sweeps, so a failed sweep must still void the check.
    deck = changed(tmp_path, "benches/ota_bulk/stage1.spice", "dc idiff 300n", "dc inokit 300n")
    description = changed(tmp_path, DESCRIPTION, "bench: benches/ota_bulk/stage1.spice", f"bench: {deck}")
    description.write_text(description.read_text().replace("block: ota_bulk_stage1", "block: stage1_check_fault"))
    command = [sys.executable, "-m", "analogsizer", "size", str(description), "--evaluate", str(SIZES), "--check"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=TIMEOUT_S)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "inokit" in result.stderr
    assert "no report was written" in result.stderr
    assert not (ROOT / "build" / "size" / "stage1_check_fault.md").exists()
