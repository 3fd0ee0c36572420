#!/usr/bin/env python3
"""Phase margin of the OTA's bias loop (MT1 to MT5) at every corner, by the biasloop bench on a copy of xschem's
netlist with MT3's gate broken out."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches" / "ota_bulk"))

import ota_bulk_hand as hand  # noqa: E402
from analogsizer import limits  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402
from analogsizer.ngspice import RunError, figures, run_bench  # noqa: E402
from biasloop import DECK, FIGURES, broken_out  # noqa: E402

BUILD = hand.ROOT / "build" / "ota_bulk_bias_loop"


def run(sizes_path, limits_path, build, jobs):
    netlist = broken_out(hand.block_netlist(sizes_path, build), Path(build) / "ota_bulk_g3.spice")

    def one(corner):
        folder = Path(build) / corner.name
        output = run_bench(DECK, folder, [netlist], (corner.process, corner.temp, corner.vdd), cap=corner.cap)
        return corner.name, figures(output, folder, FIGURES)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, limits.corners(limits_path)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=hand.SIZES)
    parser.add_argument("--limits", default=hand.LIMITS)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        results = run(args.sizes, args.limits, args.build, args.jobs)
    except (InputError, RunError) as error:
        print(f"ota_bulk_bias_loop: {error}", file=sys.stderr)
        return 2 if isinstance(error, InputError) else 1

    print(f"{'corner':>8} {'dc_gain_dB':>10} {'ugf_kHz':>8} {'pm_deg':>7}")
    for name, values in results.items():
        print(f"{name:>8} {values['dc_gain_db']:10.2f} {values['ugf_khz']:8.1f} {values['phase_margin_deg']:7.2f}")
    corner, value = hand.worst(results, "phase_margin_deg")
    print(f"least phase_margin_deg = {value:.2f} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
