#!/usr/bin/env python3
"""Phase margin of the OTA's bias loop (MT1 to MT5) at every corner, on a copy of xschem's netlist with MT3's gate broken out."""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ota_bulk_hand as hand  # noqa: E402
from analogsizer import limits  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402
from analogsizer.files import read_text, replacing  # noqa: E402
from analogsizer.ngspice import RunError, figures, run_bench  # noqa: E402

DECK = hand.ROOT / "sizing" / "ota_bulk_bias_loop.spice"
BUILD = hand.ROOT / "build" / "ota_bulk_bias_loop"
FIGURES = ("dc_gain_db", "ugf_khz", "phase_margin_deg")
GATE = re.compile(r"(?m)^(XMT3 \S+ )IBIAS( .*)$")
PORTS = re.compile(r"(?m)^(\.subckt ota_bulk VDD VSS VINP VINN VOUTP VOUTN VREF VREFIN CMFB_OUT CMFB_IN IBIAS)$")


def broken_out(netlist, out):
    """A copy of the block's netlist with MT3's gate on the extra port G3."""
    text = read_text(netlist, "netlist")
    text, gates = GATE.subn(r"\1G3\2", text)
    text, ports = PORTS.subn(r"\1 G3", text)
    if gates != 1 or ports != 1:
        raise InputError(netlist, 0, "no single MT3 with its gate on IBIAS under .subckt ota_bulk with the plan's ports")
    with replacing(out) as temporary:
        temporary.write_text(text)
    return out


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
