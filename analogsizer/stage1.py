"""The first stage of the bulk-driven OTA: its devices, the sizes that its bench and layout take, and its DC point
from the lookup tables."""

import dataclasses

import numpy as np
import yaml

from . import lut, sizes
from .errors import InputError
from .files import read_text

# prefix: (model, units a side)
DEVICES = {"M1": ("sg13_lv_pmos", 1), "M2": ("sg13_lv_nmos", 1), "M3": ("sg13_lv_nmos", 4)}
MIN_FINGER_UM = 0.3


def _devices_line(path):
    """Line of the 'devices' key, for a device that is missing altogether."""
    root = yaml.compose(read_text(path, "sizes file"))
    for key, _ in root.value:
        if key.value == "devices":
            return key.start_mark.line + 1
    return 0


def stage_sizes(path):
    """{prefix: Device} of the six first-stage devices. The pairs must match, every finger count must be even
    (M1 and M2 are drawn in halves, and each dummy sits beside an end source) and no finger may be under 0.3 um."""
    found = sizes.read(path)
    chosen = {}
    for prefix, (model, units) in DEVICES.items():
        pair = []
        for side in "AB":
            name = prefix + side
            device = found.get(name)
            if device is None:
                partner = found.get(prefix + ("B" if side == "A" else "A"))
                raise InputError(path, partner.line if partner else _devices_line(path),
                                 f"{name} is missing" + (f" beside {partner.name}" if partner else ""))
            if device.model != model:
                raise InputError(path, device.line, f"{name}: model {device.model}, the stage needs {model}")
            if device.units != units:
                raise InputError(path, device.line, f"{name}: units = {device.units}, the stage needs {units}")
            if device.ng % 2:
                raise InputError(path, device.line, f"{name}: ng = {device.ng} is odd; every device needs an even finger count")
            if device.finger_w < MIN_FINGER_UM - 1e-9:
                raise InputError(path, device.line, f"{name}: a finger of {device.finger_w:g} um is under {MIN_FINGER_UM:g} um")
            pair.append(device)
        first, second = pair
        if (first.w, first.l, first.ng) != (second.w, second.l, second.ng):
            raise InputError(path, second.line, f"{second.name} differs from {first.name}; the stage must be symmetric")
        chosen[prefix] = first
    return chosen


@dataclasses.dataclass
class Bias:
    """The first stage at its DC point, one element for each candidate and corner, NaN where reason masks it."""
    vbp: np.ndarray  # V
    v1: np.ndarray  # V, both sides, with the split held at zero
    g1: np.ndarray  # S, gm2 + gmb2 + gds1 + gds2 + gds3 - gm3 - gmb3 of one side
    margin_pct: np.ndarray  # 100 G1 over its positive part
    alpha: np.ndarray  # (gm3 + gmb3) / gm2
    reason: np.ndarray  # lut.INSIDE, or why the element is masked
    evaluations: int  # function calls of both solves and the figures, each over all elements


def bias(nmos, pmos, m1, m2, m3, vdd, vcm, iside):
    """VBP from the bench's diode replica of M1 and V1 from I1 = I2(V1) + I3(V1), at every candidate and corner.
    Each device is (l, finger width, whole width of one side) in um, each broadcast over the candidates; vdd is
    given per corner and temperature of the tables (their shape), and vcm and iside as the bench gives them."""
    def expand(device):
        return [np.asarray(value, dtype=float)[..., None, None] for value in device]

    (l1, f1, w1), (l2, f2, w2), (l3, f3, w3) = expand(m1), expand(m2), expand(m3)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), nmos.shape)
    forward = vdd - vcm  # M1's bulk sits on the input common mode, below its source

    def replica(vsg):
        found = pmos.lookup(l1, f1, vsg, vsg, forward, per_corner=True)
        return w1 * found.id - iside, w1 * (found.gm + found.gds), found.reason

    gate = lut.solve(replica, 0.05, vdd)
    vsg = gate.x

    def devices(v1):
        return (pmos.lookup(l1, f1, vsg, vdd - v1, forward, per_corner=True),
                nmos.lookup(l2, f2, v1, v1, v1, per_corner=True),
                nmos.lookup(l3, f3, v1, v1, v1, per_corner=True))

    def node(v1):
        one, two, three = devices(v1)
        residual = w1 * one.id - w2 * two.id - w3 * three.id
        slope = -w1 * one.gds - w2 * (two.gm + two.gmb + two.gds) - w3 * (three.gm + three.gmb + three.gds)
        return residual, slope, lut.first_reason(gate.reason, one.reason, two.reason, three.reason)

    # The bracket stays on the tables: VDS of M2 and M3 from 25 mV, their forward VBS up to 0.6 V.
    node_v1 = lut.solve(node, nmos.axes["vds"][0], nmos.axes["vbs"][-1])
    one, two, three = devices(node_v1.x)
    gm2, gmb2, gds2 = (w2 * value for value in (two.gm, two.gmb, two.gds))
    gm3, gmb3, gds3 = (w3 * value for value in (three.gm, three.gmb, three.gds))
    positive = gm2 + gmb2 + w1 * one.gds + gds2 + gds3
    g1 = positive - gm3 - gmb3
    return Bias(vbp=vdd - vsg, v1=node_v1.x, g1=g1, margin_pct=100 * g1 / positive, alpha=(gm3 + gmb3) / gm2,
                reason=node_v1.reason, evaluations=gate.evaluations + node_v1.evaluations + 1)


def lookup_devices(stage):
    """(l, finger width, whole width of one side) of M1, M2 and M3 from stage_sizes(), M3's units summed."""
    return [(device.l, device.finger_w, device.w * device.units) for device in (stage[p] for p in DEVICES)]
