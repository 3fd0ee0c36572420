"""xschem's SPICE netlist of a schematic, and its device lines held to a sizes file."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import sizes
from .errors import InputError
from .files import read_text, replacing
from .ngspice import RunError
from .schematic import entry_of, rewrite, unit_names
from .twins import number

RCFILE = Path(__file__).resolve().parent.parent / "xschem" / "xschemrc"
# xschem exits 0 when a symbol is missing and writes this comment in place of the device.
MISSING = re.compile(r"^\*.*\bIS MISSING\b", re.M)
DEVICE = re.compile(r"^X(M\w+)\s+((?:\S+\s+){4})(sg13_\w+)((?:\s+\w+=\S+)*)\s*$", re.I)
CAPACITOR = re.compile(r"^X(C\w+)\s+((?:\S+\s+){2})(cap_cmim)((?:\s+\w+=\S+)*)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def netlist(source, out, lvs=False, rcfile=RCFILE):
    """Writes xschem's netlist of the schematic source (a subcircuit named after the file) to out.

    xschem runs in the schematic's folder, so that a schematic beside it is found before the committed one.
    A failed run leaves out as it was."""
    source, out = Path(source).absolute(), Path(out).absolute()
    read_text(source, "schematic")
    home = os.environ.get("HOME")
    if not home:
        raise RunError("xschem needs HOME, and it is not set")
    (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = "set undo_type memory" + ("; set lvs_netlist 1" if lvs else "")
    with tempfile.TemporaryDirectory(prefix=".xschem.", dir=out.parent) as folder:
        command = ["xschem", "--rcfile", str(rcfile), "--tcl", options, "-n", "-s", "-q", "-x",
                   "-o", folder, "-N", out.name, source.name]
        try:
            result = subprocess.run(command, cwd=source.parent, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=300)
        except FileNotFoundError:
            raise RunError("xschem is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise RunError(f"{source}: xschem did not finish in 300 s") from None
        written = Path(folder) / out.name
        if result.returncode or not written.is_file():
            reason = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
            raise RunError(f"{source}: xschem wrote no netlist ({reason})")
        text = written.read_text()
        missing = MISSING.search(text)
        if missing:
            raise RunError(f"{source}: xschem left a device out of the netlist: {missing[0].strip('* ')}")
        if not re.search(rf"^\.subckt {re.escape(source.stem)}\s", text, re.M | re.I):
            raise RunError(f"{source}: xschem wrote no subcircuit {source.stem}")
        # xschem also netlists a file that is no schematic at all, as an empty subcircuit.
        if not re.search(r"^[^*.\s]", text, re.M):
            raise RunError(f"{source}: xschem's netlist holds no device")
        with replacing(out) as temporary:
            temporary.write_text(text)
    return out


def sized_netlist(sources, sizes_path, build, made=None):
    """xschem's netlist of the last of sources with the sizes of sizes_path. made is the Makefile's netlist of
    the committed sizes and schematics, taken as it is; otherwise every source is rewritten into build/xschem
    and the last netlisted into build/netlist. Either way its device lines must carry the sizes."""
    if made is not None:
        written = Path(made)
        if not written.exists():
            raise InputError(written, 0, "no such netlist; make netlists writes it")
    else:
        drawn = Path(build) / "xschem"
        for source in map(Path, sources):
            rewrite(source, sizes_path, drawn / source.name)
        last = Path(sources[-1])
        written = netlist(drawn / last.name, Path(build) / "netlist" / f"{last.stem}.spice")
    check_sizes(written, sizes_path, sizes.read(sizes_path))
    return written


def check_sizes(path, sizes_path, devices):
    """Every MOS and MIM line of an xschem netlist carries the sizes of its entry, and every entry of a cell that
    the netlist defines has all its units. A netlist from older sizes fails here, naming its line."""
    text = read_text(path, "netlist")
    lines = text.splitlines()
    cells = {match[1] for match in map(SUBCKT.match, lines) if match}
    # The block's own netlist holds every cell, so an entry of a cell it lacks names a cell that does not exist.
    if sizes.block_name(sizes_path) in cells:
        for device in devices.values():
            if device.cell is not None and device.cell not in cells:
                raise InputError(sizes_path, device.line, f"{device.name}: cell {device.cell} is no subcircuit of {path}")
    wanted = {name: device for name, device in devices.items() if device.cell is None or device.cell in cells}
    owned = {name: 0 for name in wanted}
    cell = None
    for line, record in enumerate(lines, 1):
        subckt = SUBCKT.match(record)
        if subckt:
            cell = subckt[1]
            continue
        if re.match(r"^\.ends\b", record, re.I):
            cell = None
            continue
        match = DEVICE.match(record) or CAPACITOR.match(record)
        if not match:
            continue
        name, model = match[1], match[3]
        entry = entry_of(name, sizes.of_cell(wanted, cell))
        if entry is None:
            raise InputError(path, line, f"{name} has no entry in {sizes_path} for cell {cell}")
        device = devices[entry]
        units = unit_names(device)
        if name not in units:
            raise InputError(path, line, f"{name}: {entry} has units: {device.units} in {sizes_path} line "
                                         f"{device.line}, so its instances are {', '.join(units)}")
        values = dict(pair.split("=", 1) for pair in match[4].split())
        width, length = number(values.get("w", "")), number(values.get("l", ""))
        # Units are repeated instances, so m must stay 1 (ngspice can drop m= on a subcircuit).
        if values.get("m", "1") != "1":
            raise InputError(path, line, f"{name} has m={values['m']}; repeat the instance in the schematic instead")
        fingers = None if device.capacitor else str(device.ng)
        if (model != device.model or values.get("ng") != fingers or width is None or length is None
                or abs(width - device.w * 1e-6) > 1e-12 or abs(length - device.l * 1e-6) > 1e-12):
            given = f"{device.model} w={device.w:g}u l={device.l:g}u" + ("" if device.capacitor else f" ng={device.ng}")
            raise InputError(path, line, f"{name} is not as {sizes_path} line {device.line} gives it ({given}); "
                                         "the netlist is older than the sizes, so write it again (make netlists)")
        owned[entry] += 1
    for name, count in owned.items():
        if count != devices[name].units:
            raise InputError(sizes_path, devices[name].line, f"{name} has {count} instances in {path} and units: "
                                                             f"{devices[name].units} here")
