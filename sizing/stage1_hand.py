#!/usr/bin/env python3
"""Runs the first-stage testbench sizing/stage1_hand.spice at every corner of the OTA's limits file. It chose the hand
sizes, and it stays as a second simulation beside analogsizer size."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analogsizer import limits, xschem  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402
from analogsizer.files import read_text  # noqa: E402
from analogsizer.stage1 import stage_sizes  # noqa: E402,F401
from analogsizer.ngspice import RunError, corner_lines, environment, figures, run_deck, spiceinit  # noqa: E402,F401

DECK = ROOT / "sizing" / "stage1_hand.spice"
SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
SCHEMATIC = ROOT / "xschem" / "ota_bulk_stage1.sch"
NETLIST = ROOT / "build" / "netlist" / "ota_bulk_stage1.spice"
LIMITS = ROOT / "signoff" / "ota_bulk.limits.toml"
BUILD = ROOT / "build" / "stage1_hand"

FIGURES = (
    "v1", "vbp", "v1_split", "iservo", "i1", "ireplica", "i2", "i3",
    "gm1", "gmb1", "gds1", "gm2", "gmb2", "gds2", "gm3", "gmb3", "gds3",
    "gdm", "gcm", "margin_pct", "a1_ac",
)


def corners(path):
    """(name, process, temp, vdd) of every corner of the limits file."""
    return [(corner.name, corner.process, corner.temp, corner.vdd) for corner in limits.corners(path)]


def replica_include(stage):
    """M1's size for the bench's bias replica."""
    device = stage["M1"]
    return f".param w1={device.w:.4f}u l1={device.l:.4f}u ng1={device.ng}\n"


def stage_netlist(sizes_path, build):
    """xschem's netlist of the stage with these sizes: the Makefile's build/netlist/ota_bulk_stage1.spice for
    the committed sizes, otherwise the schematic rewritten and netlisted under build."""
    made = NETLIST if Path(sizes_path).resolve() == SIZES.resolve() else None
    return read_text(xschem.sized_netlist([SCHEMATIC], sizes_path, build, made), "netlist")


def run_files(sizes_path, build):
    """The include files of every run but the corner's."""
    return {"replica.inc": replica_include(stage_sizes(sizes_path)),
            NETLIST.name: stage_netlist(sizes_path, build)}


def corner_include(process, temp, mismatch=False, seed=None, vdd=1.2):
    return corner_lines(process, temp, vdd, mismatch, seed)


def parse(text, where, names=FIGURES):
    return figures(text, where, names)

def derived(values):
    """Figures formed from the PSP operating point, beside the AC-measured margin."""
    gm2, gmb2, gm3, gmb3 = values["gm2"], values["gmb2"], values["gm3"], values["gmb3"]
    gds = values["gds1"] + values["gds2"] + values["gds3"]
    positive = gm2 + gmb2 + gds
    g1 = positive - gm3 - gmb3
    plan_positive = gm2 + gds
    plan_g1 = plan_positive - gm3 - gmb3
    a1 = values["gmb1"] / values["gdm"]
    return {
        "g1_op": g1,
        "margin_op_pct": 100 * g1 / positive,
        "g1_plan": plan_g1,
        "margin_plan_pct": 100 * plan_g1 / plan_positive,
        "alpha": (gm3 + gmb3) / gm2,
        "a1": a1,
        "a1_db": 20 * math.log10(abs(a1)) if a1 else -math.inf,
    }


def run_one(deck, folder, corner_text, files, init_text, environment):
    output = run_deck(deck, folder, {"corner.inc": corner_text, **files}, init_text, environment)
    values = parse(output, folder)
    values.update(derived(values))
    return values


def run_corners(sizes_path=SIZES, limits_path=LIMITS, deck=DECK, build=BUILD, jobs=4, mismatch=False, seed=None,
                only=None, files=None):
    """{corner name: figures} at every corner, or RunError/InputError before anything is returned. files are
    the include files of run_files, when the caller has them already."""
    table = corners(limits_path)
    if only:
        unknown = set(only) - {name for name, *_ in table}
        if unknown:
            raise InputError(limits_path, 0, f"no corner {', '.join(sorted(unknown))}")
        table = [row for row in table if row[0] in only]
    deck = Path(deck)
    if not deck.is_file():
        raise InputError(deck, 0, "no such deck")
    files = files or run_files(sizes_path, build)
    env = environment()
    init_text = spiceinit(env["PDK_ROOT"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(run_one, deck, Path(build) / name, corner_include(process, temp, mismatch, seed, vdd),
                                     files, init_text, env)
                   for name, process, temp, vdd in table}
        return {name: future.result() for name, future in futures.items()}


def failed(program, error):
    """Exit status of a script that stopped on an error: 2 for bad input, with nothing run, 1 for a failed run."""
    print(f"{program}: {error}", file=sys.stderr)
    return 2 if isinstance(error, InputError) else 1


def worst(results, figure, pick=min):
    """(corner, value) of the least (or greatest) figure over the corners."""
    if not results:
        raise ValueError("no corners to compare")
    name = pick(results, key=lambda corner: results[corner][figure])
    return name, results[name][figure]


def table(results):
    head = ("corner", "margin_pct", "margin_op", "margin_plan", "A1 dB", "A1 ac", "V1 mV", "I1 nA", "I2 nA",
            "I3 nA", "gm2 uS", "gmb2 uS", "gm3 uS", "gmb3 uS", "gds1 nS", "gds2 nS", "gds3 nS", "gmb1 uS")
    rows = [" ".join(f"{word:>11}" for word in head)]
    for name, v in results.items():
        cells = (name, f"{v['margin_pct']:.2f}", f"{v['margin_op_pct']:.2f}", f"{v['margin_plan_pct']:.2f}",
                 f"{v['a1_db']:.2f}", f"{abs(v['a1_ac']):.3f}", f"{v['v1'] * 1e3:.1f}", f"{v['i1'] * 1e9:.1f}",
                 f"{v['i2'] * 1e9:.1f}", f"{v['i3'] * 1e9:.1f}", f"{v['gm2'] * 1e6:.3f}", f"{v['gmb2'] * 1e6:.3f}",
                 f"{v['gm3'] * 1e6:.3f}", f"{v['gmb3'] * 1e6:.3f}", f"{v['gds1'] * 1e9:.2f}",
                 f"{v['gds2'] * 1e9:.2f}", f"{v['gds3'] * 1e9:.2f}", f"{v['gmb1'] * 1e6:.3f}")
        rows.append(" ".join(f"{cell:>11}" for cell in cells))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", help="comma-separated corner names; all of the limits file by default")
    args = parser.parse_args(argv)
    only = args.corners.split(",") if args.corners else None
    try:
        results = run_corners(args.sizes, args.limits, args.deck, args.build, args.jobs, only=only)
    except (InputError, RunError) as error:
        return failed("stage1_hand", error)

    print(table(results))
    corner, value = worst(results, "margin_pct")
    print(f"least margin_pct = {value:.2f} at {corner}")
    corner, value = worst(results, "margin_pct", max)
    print(f"greatest margin_pct = {value:.2f} at {corner}")
    corner, value = worst(results, "a1_db")
    print(f"least A1 = {value:.2f} dB at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
