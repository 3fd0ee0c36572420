#!/usr/bin/env python3
"""Types out xschem/ota_bulk_stage1.sch and writes the sizes of a sizes file into it."""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analogsizer import schematic, sizes  # noqa: E402
from analogsizer.errors import InputError  # noqa: E402

HEADER_OF = """v {{xschem version=3.4.7 file_version=1.2
* Typed out by {script}, and the sizes written by python3 -m analogsizer schematic
* from blocks/ota_bulk.sizes.yaml. Change the drawing in the script, not here.
}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
"""
HEADER = HEADER_OF.format(script="xschem/draw_ota_bulk_stage1.py")

PORTS = (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VBP"), ("ipin", "VINP"), ("ipin", "VINN"),
         ("opin", "V1P"), ("opin", "V1N"))

# rows and rails
VDD_Y, PMOS_Y, NODE_Y, NMOS_Y, VSS_Y = -260, -160, 20, 140, 260
LEFT_X, UNIT_PITCH, CENTER_GAP = 100, 240, 280
CENTER_X = LEFT_X + 4 * UNIT_PITCH + CENTER_GAP // 2
PORT_X = LEFT_X - 40
INPUT_OFFSET = CENTER_X - (LEFT_X + 2 * UNIT_PITCH)


class Drawing:
    def __init__(self, header=HEADER):
        self.header = header
        self.wires, self.instances, self.texts, self.label_count = [], [], [], 0

    def wire(self, x1, y1, x2, y2):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def place(self, symbol, x, y, flip, properties):
        self.instances.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{properties}}}")

    def label(self, x, y, net, right):
        self.label_count += 1
        self.place("lab_pin.sym", x, y, int(right), f"name=l{self.label_count} sig_type=std_logic lab={net}")

    def mos(self, name, model, x, y, mirrored, gate, bulk):
        """A kit MOS at (x, y); mirrored puts its gate on the right. Its sizes are the kit's template until rewritten."""
        self.place(f"sg13g2_pr/{model}.sym", x, y, int(mirrored),
                   f"name={name}\nl=0.13u\nw=0.15u\nng=1\nm=1\nmodel={model}\nspiceprefix=X\n")
        side = -1 if mirrored else 1
        self.label(x - 20 * side, y, gate, right=mirrored)
        self.wire(x + 20 * side, y, x + 80 * side, y)
        self.label(x + 80 * side, y, bulk, right=not mirrored)
        return x + 20 * side

    def text(self, body, x, y, size):
        self.texts.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def sch(self):
        return self.header + "".join(f"{record}\n" for record in self.texts + self.wires + self.instances)


def draw(units=4):
    """The stage with each side of M3 drawn as units instances."""
    drawing = Drawing()

    # ports, in the order of the subcircuit; the bias and inputs stand apart and name their nets
    for number, (kind, net) in enumerate(PORTS, 1):
        x, y, flip = {"VDD": (PORT_X, VDD_Y, 1), "VSS": (PORT_X, VSS_Y, 1), "V1P": (PORT_X, NODE_Y, 1),
                      "V1N": (2 * CENTER_X - PORT_X, NODE_Y, 0)}.get(net, (PORT_X + 20, VDD_Y + 40 * (number - 2), 0))
        drawing.place(f"{kind}.sym", x, y, flip, f"name=p{number} lab={net}")

    # input pair, each in its own n-well with the bulk as input
    input_columns = []
    for name, side, bulk in (("M1A", 1, "VINP"), ("M1B", -1, "VINN")):
        column = drawing.mos(name, "sg13_lv_pmos", CENTER_X - side * INPUT_OFFSET, PMOS_Y, side == -1, "VBP", bulk)
        drawing.wire(column, VDD_Y, column, PMOS_Y - 30)
        drawing.wire(column, PMOS_Y + 30, column, NODE_Y)
        input_columns.append(column)
    drawing.wire(PORT_X, VDD_Y, max(input_columns), VDD_Y)

    # loads and cross-coupled units, the B side mirrored about the center
    # The kit's mismatch models take their random draws in netlist order, so the devices are placed in name
    # order (M2A, M2B, then the M3 units) to keep the samples of the hand run.
    sides = {"A": (1, "V1P", "V1N"), "B": (-1, "V1N", "V1P")}
    loads = [(suffix, 0, "M2") for suffix in "AB"] + [(suffix, unit, "M3") for suffix in "AB" for unit in range(1, units + 1)]
    columns = {suffix: [] for suffix in sides}
    for suffix, index, prefix in loads:
        side, node, other = sides[suffix]
        gate = node if prefix == "M2" else other
        name = f"{prefix}{suffix}{index if prefix == 'M3' and units > 1 else ''}"
        x = CENTER_X - side * (CENTER_X - LEFT_X - index * UNIT_PITCH)
        column = drawing.mos(name, "sg13_lv_nmos", x, NMOS_Y, side == -1, gate, gate)
        drawing.wire(column, NODE_Y, column, NMOS_Y - 30)
        drawing.wire(column, NMOS_Y + 30, column, VSS_Y)
        columns[suffix].append(column)
    load_columns = []
    for (suffix, (side, _, _)), drain in zip(sides.items(), input_columns):
        # the node wire also reaches the input device's drain when fewer units leave it short
        reach = columns[suffix] + [PORT_X if side == 1 else 2 * CENTER_X - PORT_X, drain]
        drawing.wire(min(reach), NODE_Y, max(reach), NODE_Y)
        load_columns += columns[suffix]
    drawing.wire(PORT_X, VSS_Y, max(load_columns), VSS_Y)

    drawing.text("ota_bulk_stage1, first stage of the bulk-driven OTA", LEFT_X - 60, -360, 0.4)
    return drawing.sch()


def type_out(text_of, cell, sizes_path, out, program):
    """Writes the drawing text_of(sizes_path) with the sizes of sizes_path to out; the exit status."""
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / f"{cell}.sch"
        try:
            drawn.write_text(text_of(sizes_path))
            schematic.rewrite(drawn, sizes_path, out)
        except InputError as error:
            print(f"{program}: {error}", file=sys.stderr)
            return 2
    return 0


def stage_drawing(sizes_path):
    given = sizes.read(sizes_path).get("M3A")
    return draw(given.units if given else 4)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=str(ROOT / "blocks/ota_bulk.sizes.yaml"))
    parser.add_argument("--out", default=str(ROOT / "xschem/ota_bulk_stage1.sch"))
    args = parser.parse_args(argv)
    return type_out(stage_drawing, "ota_bulk_stage1", args.sizes, args.out, "draw_ota_bulk_stage1")


if __name__ == "__main__":
    sys.exit(main())
