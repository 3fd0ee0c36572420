#!/usr/bin/env python3
"""Types out xschem/ota_bulk.sch, the whole OTA over its first stage, and writes the sizes of a sizes file into it."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "xschem"))

from draw_ota_bulk_stage1 import HEADER_OF, Drawing, type_out  # noqa: E402

HEADER = HEADER_OF.format(script="xschem/draw_ota_bulk.py")

# in the order of the subcircuit
PORTS = (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VINP"), ("ipin", "VINN"), ("opin", "VOUTP"), ("opin", "VOUTN"),
         ("ipin", "VREF"), ("ipin", "VREFIN"), ("opin", "CMFB_OUT"), ("ipin", "CMFB_IN"), ("ipin", "IBIAS"))

# name: (model, drain, gate, source, bulk, x, y); pMOS sources at the top, nMOS sources at the bottom.
# The kit's mismatch models take their draws in netlist order, so the list is kept in a fixed order.
DEVICES = {
    # cross-forward stage: M6 on V1, a diode M4 and a cross-connected M5 on each VF node
    "M4A": ("sg13_lv_pmos", "VFP", "VFP", "VDD", "VDD", 1400, -300),
    "M5A": ("sg13_lv_pmos", "VFP", "VFN", "VDD", "VDD", 1600, -300),
    "M5B": ("sg13_lv_pmos", "VFN", "VFP", "VDD", "VDD", 1800, -300),
    "M4B": ("sg13_lv_pmos", "VFN", "VFN", "VDD", "VDD", 2000, -300),
    "M6A": ("sg13_lv_nmos", "VFN", "V1P", "VSS", "VSS", 1500, 100),
    "M6B": ("sg13_lv_nmos", "VFP", "V1N", "VSS", "VSS", 1900, 100),
    # output stage: M7 on VF, the self-cascode M8 under M9 on V1, and M10 beside M8 on the CMFB
    "M7A": ("sg13_lv_pmos", "VOUTP", "VFP", "VDD", "VDD", 2300, -300),
    "M7B": ("sg13_lv_pmos", "VOUTN", "VFN", "VDD", "VDD", 2900, -300),
    "M9A": ("sg13_lv_nmos", "VOUTP", "V1P", "V8P", "VSS", 2300, -50),
    "M9B": ("sg13_lv_nmos", "VOUTN", "V1N", "V8N", "VSS", 2900, -50),
    "M8A": ("sg13_lv_nmos", "V8P", "V1P", "VSS", "VSS", 2300, 150),
    "M10A": ("sg13_lv_nmos", "V8P", "CMFB_IN", "VSS", "VSS", 2500, 150),
    "M8B": ("sg13_lv_nmos", "V8N", "V1N", "VSS", "VSS", 2900, 150),
    "M10B": ("sg13_lv_nmos", "V8N", "CMFB_IN", "VSS", "VSS", 3100, 150),
    # CMFB: the output mean against VREF, with an M2-like diode at its output
    "MC5": ("sg13_lv_pmos", "VCT", "VBP", "VDD", "VREFIN", 3700, -300),
    "MC1": ("sg13_lv_pmos", "VSS", "VOUTP", "VCT", "VCT", 3500, -100),
    "MC2": ("sg13_lv_pmos", "VSS", "VOUTN", "VCT", "VCT", 3700, -100),
    "MC3": ("sg13_lv_pmos", "CMFB_OUT", "VREF", "VCT", "VCT", 3900, -100),
    "MC4": ("sg13_lv_nmos", "CMFB_OUT", "CMFB_OUT", "VSS", "CMFB_OUT", 3900, 150),
    # bias generator: the M1 replica MT1 on the diode MT4, MT2 against IBIAS, MT3 and MT5 back to VBP
    "MT1": ("sg13_lv_pmos", "VBN", "VBP", "VDD", "VREFIN", 200, -300),
    "MT5": ("sg13_lv_pmos", "VBP", "VBP", "VDD", "VREFIN", 400, -300),
    "MT4": ("sg13_lv_nmos", "VBN", "VBN", "VSS", "VSS", 200, 150),
    "MT2": ("sg13_lv_nmos", "IBIAS", "VBN", "VSS", "VSS", 400, 150),
    "MT3": ("sg13_lv_nmos", "VBP", "IBIAS", "VSS", "VSS", 600, 150),
}

# name: (top plate, bottom plate, x, y)
CAPACITORS = {
    "CCA": ("V1P", "VOUTP", 2650, -150),
    "CCB": ("V1N", "VOUTN", 3250, -150),
    "CT": ("IBIAS", "VSS", 750, 150),
}

STAGE_X, STAGE_Y = 1000, -100
# pin: (x, y) on xschem/ota_bulk_stage1.sym
STAGE_PINS = {"VDD": (0, -100), "VSS": (0, 100), "VBP": (-100, -40), "VINP": (-100, 0), "VINN": (-100, 40),
              "V1P": (100, -20), "V1N": (100, 20)}
PORT_X, PORT_Y, PORT_PITCH = -300, -300, 40


class BlockDrawing(Drawing):
    def pin(self, x, y, dx, dy, net, right):
        """A short wire from a pin at (x, y), and the net's label at its end."""
        self.wire(x, y, x + dx, y + dy)
        self.label(x + dx, y + dy, net, right)

    def device(self, name, model, drain, gate, source, bulk, x, y):
        self.place(f"sg13g2_pr/{model}.sym", x, y, 0,
                   f"name={name}\nl=0.13u\nw=0.15u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n")
        top, bottom = (source, drain) if model.endswith("pmos") else (drain, source)
        self.pin(x - 20, y, -40, 0, gate, right=False)
        self.pin(x + 20, y - 30, 0, -20, top, right=True)
        self.pin(x + 20, y + 30, 0, 20, bottom, right=True)
        self.pin(x + 20, y, 40, 0, bulk, right=True)

    def capacitor(self, name, top, bottom, x, y):
        self.place("sg13g2_pr/cap_cmim.sym", x, y, 0, f"name={name}\nmodel=cap_cmim\nw=7.0e-6\nl=7.0e-6\nm=1\nspiceprefix=X\n")
        self.pin(x, y - 30, 0, -20, top, right=True)
        self.pin(x, y + 30, 0, 20, bottom, right=True)


def draw():
    drawing = BlockDrawing(HEADER)
    for number, (kind, net) in enumerate(PORTS, 1):
        drawing.place(f"{kind}.sym", PORT_X, PORT_Y + number * PORT_PITCH, 0, f"name=p{number} lab={net}")

    drawing.place("ota_bulk_stage1.sym", STAGE_X, STAGE_Y, 0, "name=x1")
    for net, (x, y) in STAGE_PINS.items():
        horizontal = x != 0
        drawing.pin(STAGE_X + x, STAGE_Y + y, (20 if x > 0 else -20) if horizontal else 0,
                    0 if horizontal else (20 if y > 0 else -20), net, right=x > 0)

    for name, (model, drain, gate, source, bulk, x, y) in DEVICES.items():
        drawing.device(name, model, drain, gate, source, bulk, x, y)
    for name, (top, bottom, x, y) in CAPACITORS.items():
        drawing.capacitor(name, top, bottom, x, y)

    drawing.text("ota_bulk, pseudo-differential bulk-driven OTA", PORT_X, -560, 0.4)
    for title, x in (("bias generator", 150), ("first stage", 900), ("cross-forward stage", 1400),
                     ("output stage and Miller capacitors", 2250), ("CMFB", 3450)):
        drawing.text(title, x, -450, 0.3)
    return drawing.sch()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(ROOT / "blocks/ota_bulk.sizes.yaml"))
    parser.add_argument("--out", default=str(ROOT / "xschem/ota_bulk.sch"))
    args = parser.parse_args(argv)
    return type_out(lambda _: draw(), "ota_bulk", args.sizes, args.out, "draw_ota_bulk")


if __name__ == "__main__":
    sys.exit(main())
