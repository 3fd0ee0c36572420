"""The twin bench run by ngspice on the twin schematics, where the figures are known."""

import re
from pathlib import Path

import pytest

from analogsizer.ngspice import RunError, figures, run_bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "primitives" / "twin.spice"
CELLS = ROOT / "cells" / "primitives"
CASES = ROOT / "tests" / "cases" / "twin_bench"
NAMES = [f"{kind}{n}_current_pct" for kind in ("pmos", "nmos", "nmosiso") for n in (1, 2, 3)]


def run(folder, pmos=CELLS / "twin_pmos.spice", kinds=("nmos", "nmosiso")):
    """The bench at tt and 27 C as signoff would run it, on schematic netlists in place of the extracted ones."""
    # The kit's MOS models are subcircuits, so the schematics' M lines become X lines here, as signoff does.
    netlists = []
    for path in [pmos] + [CELLS / f"twin_{kind}.spice" for kind in kinds]:
        copy = folder / path.name
        copy.write_text(re.sub(r"(?im)^m", "XM", path.read_text()))
        netlists.append(copy)
    output = run_bench(DECK, folder / "run", netlists)
    return figures(output, DECK, NAMES)


def test_equal_twins_read_zero(tmp_path):
    values = run(tmp_path)
    assert all(abs(value) < 1e-6 for value in values.values()), values


@pytest.mark.parametrize("side, sign", [("own", 1), ("kit", -1)])
def test_wider_device_reads_its_share_with_its_sign(tmp_path, side, sign):
    values = run(tmp_path, pmos=CASES / f"twin_pmos_{side}_wide.spice")
    # 2 % more width gives about 2 % more current; a kit twin that is wider reads about -2 %.
    assert 1.5 < sign * values["pmos2_current_pct"] < 2.5, values
    assert all(abs(value) < 1e-6 for name, value in values.items() if name != "pmos2_current_pct")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RunError):
        run(tmp_path, kinds=("nmos",))


def test_missing_figure_fails():
    with pytest.raises(RunError, match="printed no .*nmosiso3_current_pct"):
        figures("pmos1_current_pct = 0\n", "twin", NAMES)
