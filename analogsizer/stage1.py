"""The first stage of the bulk-driven OTA: its devices, and the sizes that its bench and layout take."""

from . import sizes
from .errors import InputError

# prefix: (model, units a side)
DEVICES = {"M1": ("sg13_lv_pmos", 1), "M2": ("sg13_lv_nmos", 1), "M3": ("sg13_lv_nmos", 4)}
MIN_FINGER_UM = 0.3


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
                raise InputError(path, partner.line if partner else sizes.devices_line(path),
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
