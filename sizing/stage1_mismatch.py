#!/usr/bin/env python3
"""Mismatch spread of the first-stage margin: kit mismatch samples at a few corners, Pelgrom estimate at all 15."""

import argparse
import concurrent.futures
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stage1_hand as hand  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402

# threshold sigma of one device times sqrt(W L), V um, as in the kit's sg13g2_moslv_mismatch.lib
AVT_NMOS = 3.9e-3
AVT_PMOS = 2.2e-3
FLOOR_PCT = 2.0


def pelgrom_sigma_pct(values, stage):
    """Sigma of margin_pct from the load thresholds alone.

    In weak inversion a threshold step dVT scales a load's current and gm by exp(-gm/ID dVT), so each side's
    (gm3 + gmb3) / P moves by gm/ID times the difference of the M2 and M3 steps. margin_pct averages the two
    sides, which takes a factor sqrt(2) off.
    """
    m2, m3 = stage["M2"], stage["M3"]
    s2 = AVT_NMOS / math.sqrt(m2.w * m2.l)
    s3 = AVT_NMOS / math.sqrt(m3.units * m3.w * m3.l)
    ratio = 1 - values["margin_pct"] / 100
    gm_over_id = values["gm2"] / values["i2"]
    return 100 * ratio * gm_over_id * math.hypot(s2, s3) / math.sqrt(2)


def spread(samples):
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    return {"mean": mean, "sigma": sigma, "least": min(samples), "mean_minus_3sigma": mean - 3 * sigma}


def run(sizes_path, limits_path, build, corners, samples, jobs):
    stage = hand.stage_sizes(sizes_path)
    table = {name: (process, temp, vdd) for name, process, temp, vdd in hand.corners(limits_path)}
    unknown = set(corners) - set(table)
    if unknown:
        raise InputError(limits_path, 0, f"no corner {', '.join(sorted(unknown))}")
    env = hand.environment()
    files = hand.run_files(sizes_path, build)
    init_text = hand.spiceinit(env["PDK_ROOT"])
    nominal = hand.run_corners(sizes_path, limits_path, build=Path(build) / "nominal", jobs=jobs, files=files)

    # seeds 1 to N at every corner
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for corner in corners:
            process, temp, vdd = table[corner]
            for seed in range(1, samples + 1):
                folder = Path(build) / corner / f"seed{seed:03d}"
                futures[corner, seed] = pool.submit(
                    hand.run_one, hand.DECK, folder, hand.corner_include(process, temp, True, seed, vdd), files,
                    init_text, env)
        margins = {corner: [futures[corner, seed].result()["margin_pct"] for seed in range(1, samples + 1)]
                   for corner in corners}
    return stage, nominal, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=hand.SIZES)
    parser.add_argument("--limits", default=hand.LIMITS)
    parser.add_argument("--build", default=hand.ROOT / "build" / "stage1_mismatch")
    parser.add_argument("--corners", default="tt_27,ss_m40", help="comma-separated corner names, or all")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("stage1_mismatch: --samples must be at least 2", file=sys.stderr)
        return 1
    try:
        names = args.corners.split(",")
        if names == ["all"]:
            names = [name for name, *_ in hand.corners(args.limits)]
        stage, nominal, margins = run(args.sizes, args.limits, args.build, names, args.samples, args.jobs)
    except (InputError, hand.RunError) as error:
        return hand.failed("stage1_mismatch", error)

    print(f"{'corner':>8} {'margin':>8} {'sigma_pelgrom':>14} {'m-3sigma':>9}")
    for corner, values in nominal.items():
        sigma = pelgrom_sigma_pct(values, stage)
        print(f"{corner:>8} {values['margin_pct']:8.2f} {sigma:14.2f} {values['margin_pct'] - 3 * sigma:9.2f}")
    print()
    print(f"{args.samples} kit mismatch samples (mos_<corner>_mismatch, seed 1 to {args.samples}):")
    print(f"{'corner':>8} {'nominal':>8} {'mean':>8} {'sigma':>8} {'least':>8} {'mean-3sigma':>12} {'below_floor':>12}")
    for corner, samples in margins.items():
        figures = spread(samples)
        below = sum(value < FLOOR_PCT for value in samples)
        print(f"{corner:>8} {nominal[corner]['margin_pct']:8.2f} {figures['mean']:8.2f} {figures['sigma']:8.2f} "
              f"{figures['least']:8.2f} {figures['mean_minus_3sigma']:12.2f} {below:12d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
