"""The first stage of the bulk-driven OTA: its devices, and the sizes that its bench and layout take."""

from . import sizes
from .errors import InputError

# prefix: (model, places a side in the layout)
DEVICES = {"M1": ("sg13_lv_pmos", 1), "M2": ("sg13_lv_nmos", 1), "M3": ("sg13_lv_nmos", 4)}
HALVED = ("M1", "M2")


def stage_sizes(path):
    """{prefix: Device} of the six first-stage devices. The pairs must match, M3 may take from one unit a side
    up to its four places, and M1 and M2 need an even finger count because they are drawn in two halves. Odd
    counts and fingers down to the kit's least width are fine for M3."""
    found = sizes.read(path)
    chosen = {}
    for prefix, (model, places) in DEVICES.items():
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
            if device.units > places:
                limit = "1" if places == 1 else f"1 to {places}"
                raise InputError(path, device.line, f"{name}: units = {device.units}, the stage needs {limit}")
            if prefix in HALVED and device.ng % 2:
                raise InputError(path, device.line, f"{name}: ng = {device.ng} is odd; {prefix} is drawn in two "
                                                    "halves, so it needs an even finger count")
            pair.append(device)
        first, second = pair
        if (first.w, first.l, first.ng, first.units) != (second.w, second.l, second.ng, second.units):
            raise InputError(path, second.line, f"{second.name} differs from {first.name}; the stage must be symmetric")
        chosen[prefix] = first
    return chosen
