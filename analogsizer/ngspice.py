"""Batch ngspice runs on the kit's models, one folder and one thread a run."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import InputError
from .files import read_text

NUMBER = re.compile(r"^\s*(?:\w+\.)*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.IGNORECASE)
# "is not available" is ngspice's warning for a saved or written vector that does not exist.
FAULT = re.compile(r"^\s*(error|fatal)|\berror:|singular matrix|timestep too small|no such vector|"
                   r"is not available|could not find|unknown subckt|convergence problem|cannot open", re.IGNORECASE)


class RunError(Exception):
    pass


def _text(path, what):
    try:
        return read_text(path, what)
    except InputError as error:
        raise RunError(str(error)) from None


def environment():
    found = dict(os.environ)
    found["PDK"] = "ihp-sg13g2"
    found.setdefault("PDK_ROOT", "/opt/pdk")
    return found


def spiceinit(pdk_root=None):
    """The kit's .spiceinit with one thread a run."""
    pdk_root = pdk_root or environment()["PDK_ROOT"]
    text = _text(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", "kit .spiceinit")
    # ngspice here ignores OMP_NUM_THREADS, so parallel runs stall without this line.
    return text + "\nset num_threads=1\n"


def corner_lines(process, temp, vdd=1.2, mismatch=False, seed=None, cap=None):
    """The .lib, .temp and vdd lines of one corner. cap (typ, wcs or bcs) adds the MIM capacitor's section."""
    suffix = "_mismatch" if mismatch else ""
    text = f".lib cornerMOSlv.lib mos_{process}{suffix}\n"
    if cap is not None:
        text += f".lib cornerCAP.lib cap_{cap}{suffix}\n"
    text += f".temp {temp:g}\n.param vdd={vdd:g}\n"
    # The seed goes in as an option of the netlist, because rndseed set in .spiceinit did not repeat a sample here.
    if seed is not None:
        text += f".option seed={seed}\n"
    return text


def run_deck(deck, folder, includes=None, init_text=None, env=None):
    """ngspice's output of one batch run of deck in a fresh folder, with the named include files beside it."""
    deck = Path(deck)
    if not deck.is_file():
        raise RunError(f"{deck}: no such deck")
    folder = _fresh(folder)
    shutil.copy(deck, folder / deck.name)
    return _run(folder, deck.name, includes, init_text, env)


def run_text(name, text, folder, includes=None):
    """ngspice's output of one batch run of a deck given as text, written as name into a fresh folder with the
    named include files beside it."""
    folder = _fresh(folder)
    (folder / name).write_text(text)
    return _run(folder, name, includes, None, None)


def _fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _run(folder, name, includes, init_text, env):
    (folder / ".spiceinit").write_text(init_text if init_text is not None else spiceinit())
    for include, text in (includes or {}).items():
        (folder / include).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env or environment(),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        faults = [line.strip() for line in output.splitlines() if FAULT.search(line)]
        reason = f" ({faults[0]})" if faults else ""
        raise RunError(f"{folder}: ngspice exited with {result.returncode}{reason}; see ngspice.log there")
    return output


def run_bench(deck, folder, cells, corner=("tt", 27, 1.2), params=None, cap="typ", files=None, seed=None):
    """ngspice's output of a bench deck at one corner (process, temp, vdd), with the MIM capacitor's corner cap
    and the cell netlists given in place of the ones that signoff supplies. params override the deck's own
    .param values, and files ({name: text}) are written beside the deck for its own .include lines. A seed
    runs one mismatch sample of the kit's models."""
    deck = Path(deck)
    title, _, body = _text(deck, "bench deck").partition("\n")
    includes = {f"cell{number}.spice": _text(path, "cell netlist") for number, path in enumerate(cells, 1)}
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip() + "\n").rstrip()
    # As in signoff's runs: the corner and the cells come first, overrides after the deck's own .param lines.
    process, temp, vdd = corner
    lines = [title, corner_lines(process, temp, vdd, seed is not None, seed, cap).rstrip(), *(f".include {name}" for name in includes), body,
             *(f".param {name}={value}" for name, value in (params or {}).items()), ".end", ""]
    return run_text(deck.name, "\n".join(lines), folder, {**includes, **(files or {})})


def printed(text):
    """{name: [values]} of the lines 'name = number' of a run's output, in order."""
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return values


def figures(text, where, names):
    """{name: value} of the lines 'name = number' that a run printed, the last of each. Any fault, gap or NaN is a
    RunError."""
    for line in text.splitlines():
        if FAULT.search(line):
            raise RunError(f"{where}: ngspice reported: {line.strip()}")
    values = {name: found[-1] for name, found in printed(text).items()}
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{where}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise RunError(f"{where}: not a number: {', '.join(bad)}")
    return {name: values[name] for name in names}
