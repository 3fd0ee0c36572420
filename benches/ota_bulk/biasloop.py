#!/usr/bin/env python3
"""Phase margin of ota_bulk's bias loop: signoff's command bench, run once for each corner and sample."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from analogsizer.errors import InputError  # noqa: E402
from analogsizer.files import read_text, replacing  # noqa: E402
from analogsizer.ngspice import RunError, figures, run_text  # noqa: E402

DECK = Path(__file__).resolve().parent / "biasloop.spice"
FIGURES = ("dc_gain_db", "ugf_khz", "phase_margin_deg")
PORTS = ("VDD", "VSS", "VINP", "VINN", "VOUTP", "VOUTN", "VREF", "VREFIN", "CMFB_OUT", "CMFB_IN", "IBIAS")
# MT3 is found by its terminals, drain on VBP and gate on IBIAS, because an extracted netlist renames devices.
MT3 = re.compile(r"^([xm]\S*\s+vbp\s+)ibias(\s+\S+\s+\S+\s+sg13_lv_nmos\b.*)$", re.I)


def broken_out(netlist, out):
    """A copy of the block's netlist with MT3's gate on the extra port G3."""
    lines = read_text(netlist, "netlist").splitlines()
    start = next((number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "ota_bulk"]), None)
    if start is None:
        raise InputError(netlist, 0, "no subcircuit ota_bulk")
    end = next((number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends")), None)
    if end is None:
        raise InputError(netlist, start + 1, "subcircuit ota_bulk has no .ends")

    # the port list may run on over + lines
    last = start
    while last + 1 < end and lines[last + 1].startswith("+"):
        last += 1
    ports = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:last + 1]]).split()[2:]
    if [port.upper() for port in ports] != list(PORTS):
        raise InputError(netlist, start + 1, f"ota_bulk's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    lines[last] += " G3"

    found = [number for number in range(last + 1, end) if MT3.match(lines[number])]
    if len(found) != 1:
        raise InputError(netlist, start + 1, f"{len(found)} nMOS with drain VBP and gate IBIAS (MT3) under "
                                             "ota_bulk, not one")
    lines[found[0]] = MT3.sub(r"\1G3\2", lines[found[0]])
    with replacing(out) as temporary:
        temporary.write_text("\n".join(lines) + "\n")
    return out


def deck_text(header, netlist):
    title, _, body = read_text(DECK, "bench deck").partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "biasloop"
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"biasloop: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        folder.mkdir(parents=True, exist_ok=True)
        broken = broken_out(netlist, folder.parent / "ota_bulk_g3.spice").resolve()
        output = run_text("biasloop.spice", deck_text(header, broken), folder)
        values = figures(output, folder, FIGURES)
    except (InputError, RunError) as error:
        print(f"biasloop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
