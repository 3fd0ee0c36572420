"""The usual gm/ID curves of a lookup table, as PNG files beside it."""

from pathlib import Path

import numpy as np

from .files import commit
from .lut import LutError, Table

VDS = 0.6  # V
GM_ID_GMB = 15.0  # 1/V, bias of the gmb/gm curves at vbs = 0
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0)  # um, those of the table
FINGER = 1.0  # um, the finger width of the curves against bias
WIDTH_VGS = 0.35  # V, of the curves against finger width
KINDS = ("gmid", "ft", "gmb", "width")


def curves(path, command, corner="typ", temp=27.0):
    """Four PNG files of single curves and one figure of all four, named after the table."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = Table(path)
    if corner not in table.corners or temp not in table.temps:
        raise LutError(f"{path}: the curves are drawn at {corner} and {temp:g} C, which the table does not hold")
    c, t = table.corners.index(corner), table.temps.index(temp)
    lengths = [l for l in LENGTHS if l in table.axes["l"]] or list(table.axes["l"])
    gate = table.axes["vgs"][table.axes["vgs"] >= 0.1]
    bulk = table.axes["vbs"]
    widths = table.axes["w"]
    finger = float(widths[np.argmin(abs(np.log(widths / FINGER)))])  # 1 um, or the nearest finger of the table
    zero = float(bulk[np.argmin(abs(bulk))])  # VBS = 0, or the nearest of a table without it
    caption = (f"{command}\n{table.device}, {corner}, {temp:g} C, VDS = {VDS:g} V, finger width {finger:g} um "
               f"(unless the panel says otherwise), {commit()}")
    span = np.exp(np.linspace(np.log(widths[0]), np.log(widths[-1]), 41))

    def draw(axes, kind):
        for l in lengths:
            if kind == "width":
                current = table.id_w(l, span, WIDTH_VGS, VDS, zero)[:, c, t]
                widest = table.id_w(l, widths[-1], WIDTH_VGS, VDS, zero)[c, t]
                axes.semilogx(span, current / widest, label=f"{l:g} um")
                continue
            if kind == "gmb":
                vgs = table.vgs_for("gm_id", GM_ID_GMB, l, finger, VDS, zero)[c, t]
                ratio = (table.gmb_id(l, finger, vgs, VDS, bulk)[:, c, t]
                         / table.gm_id(l, finger, vgs, VDS, bulk)[:, c, t])
                axes.plot(bulk, ratio, label=f"{l:g} um")
                continue
            gm_id = table.gm_id(l, finger, gate, VDS, zero)[:, c, t]
            if kind == "gmid":
                axes.semilogx(table.id_w(l, finger, gate, VDS, zero)[:, c, t], gm_id, label=f"{l:g} um")
            else:
                axes.semilogy(gm_id, table.ft(l, finger, gate, VDS, zero)[:, c, t], label=f"{l:g} um")
        labels = {"gmid": ("id/W (A/um)", "gm/id (1/V)", f"VBS = {zero:g} V"),
                  "ft": ("gm/id (1/V)", "fT (Hz), cgg with overlaps", f"VBS = {zero:g} V"),
                  "gmb": ("VBS (V), positive is forward bias", "gmb/gm",
                          f"gm/id = {GM_ID_GMB:g} /V at VBS = {zero:g} V"),
                  "width": ("finger width (um)", f"id/W over id/W at {widths[-1]:g} um",
                            f"VGS = {WIDTH_VGS:g} V, VBS = {zero:g} V")}
        x, y, note = labels[kind]
        axes.set_xlabel(x)
        axes.set_ylabel(y)
        axes.set_title(note, fontsize="small")
        axes.grid(True, which="both", alpha=0.3)
        if kind == "width":  # the table's widths as plain numbers, in place of the log axis's crowded labels
            from matplotlib.ticker import NullFormatter
            axes.set_xticks(widths, [f"{w:g}" for w in widths])
            axes.xaxis.set_minor_formatter(NullFormatter())

    written = []
    out = Path(path).parent
    for kind in KINDS:
        figure, axes = plt.subplots(figsize=(6.4, 4.8))
        draw(axes, kind)
        axes.legend(fontsize="small", title="L")
        figure.text(0.01, 0.005, caption, fontsize=6, va="bottom")
        figure.tight_layout(rect=(0, 0.06, 1, 1))
        written.append(out / f"{table.device}_{kind}.png")
        figure.savefig(written[-1], dpi=100)
        plt.close(figure)

    figure, panels = plt.subplots(2, 2, figsize=(9, 6.6))
    for axes, kind in zip(panels.flat, KINDS):
        draw(axes, kind)
    panels[0, 0].legend(fontsize="x-small", title="L", title_fontsize="x-small")
    figure.text(0.01, 0.005, caption, fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    written.append(out / f"{table.device}_curves.png")
    figure.savefig(written[-1], dpi=90)
    plt.close(figure)
    return written
