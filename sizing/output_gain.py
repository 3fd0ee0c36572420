#!/usr/bin/env python3
"""Output-stage gain that the first stage leaves for the 55 dB row, against what the plan's output stage gives."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stage1_hand as hand  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402

DECK = hand.ROOT / "sizing" / "output_gain.spice"
LENGTHS = (1, 2, 5, 10)
GAIN_ROW_DB = 55.0
FIGURES = tuple(f"{quantity}_{kind}{length}" for kind in "np" for length in LENGTHS for quantity in ("ids", "gm", "gds"))


def db(ratio):
    return 20 * math.log10(ratio)


def output_stage(values, k):
    """Per length: gm/gds of each device and A2 by the plan's short form and with both devices."""
    rows = {}
    for length in LENGTHS:
        gm8, gds8 = values[f"gm_n{length}"], values[f"gds_n{length}"]
        gm7, gds7 = values[f"gm_p{length}"], values[f"gds_p{length}"]
        rows[length] = {
            "nmos_gm_gds_db": db(gm8 / gds8),
            "pmos_gm_gds_db": db(gm7 / gds7),
            "a2_short_db": db((1 + k) / 2 * gm8 / gds8),
            "a2_db": db((gm8 + k * gm7) / (gds7 + gds8)),
            "nmos_gm_id": gm8 / values[f"ids_n{length}"],
            "pmos_gm_id": gm7 / values[f"ids_p{length}"],
        }
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=hand.SIZES)
    parser.add_argument("--limits", default=hand.LIMITS)
    parser.add_argument("--corner", default="ff_125", help="corner of the output-device run")
    parser.add_argument("--k", type=float, default=3.0, help="cross-forward gain from V1 to the gate of M7")
    parser.add_argument("--build", default=hand.ROOT / "build" / "output_gain")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        first = hand.run_corners(args.sizes, args.limits, build=Path(args.build) / "stage1", jobs=args.jobs)
        table = {name: (process, temp) for name, process, temp, _ in hand.corners(args.limits)}
        if args.corner not in table:
            raise InputError(args.limits, 0, f"no corner {args.corner}")
        env = hand.environment()
        output = hand.run_deck(DECK, Path(args.build) / args.corner, {"corner.inc": hand.corner_include(*table[args.corner])},
                               hand.spiceinit(env["PDK_ROOT"]), env)
        values = hand.parse(output, Path(args.build) / args.corner, FIGURES)
    except (InputError, hand.RunError) as error:
        return hand.failed("output_gain", error)

    print(f"first stage (stage1_hand.spice) and the A2 that {GAIN_ROW_DB:g} dB then needs:")
    print(f"{'corner':>8} {'margin_pct':>10} {'A1_dB':>7} {'A2_needed_dB':>13}")
    for corner, figures in first.items():
        print(f"{corner:>8} {figures['margin_pct']:10.2f} {figures['a1_db']:7.2f} {GAIN_ROW_DB - figures['a1_db']:13.2f}")
    print()
    print(f"output devices at {args.corner}, 2.5 uA, |VDS| = 0.6 V, W = 10 um, k = {args.k:g}:")
    print(f"{'L_um':>5} {'nmos_gm/ID':>10} {'nmos_gm/gds_dB':>15} {'pmos_gm/ID':>10} {'pmos_gm/gds_dB':>15} "
          f"{'A2_short_dB':>12} {'A2_dB':>7}")
    rows = output_stage(values, args.k)
    for length, row in rows.items():
        print(f"{length:5d} {row['nmos_gm_id']:10.1f} {row['nmos_gm_gds_db']:15.2f} {row['pmos_gm_id']:10.1f} "
              f"{row['pmos_gm_gds_db']:15.2f} {row['a2_short_db']:12.2f} {row['a2_db']:7.2f}")
    best = max(row["a2_db"] for row in rows.values())
    needed = GAIN_ROW_DB - first[args.corner]["a1_db"] if args.corner in first else math.nan
    print(f"at {args.corner}: A2 needed {needed:.2f} dB, best A2 here {best:.2f} dB, short by {needed - best:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
