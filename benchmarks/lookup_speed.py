#!/usr/bin/env python3
"""Speed of the whole-device lookup against the per-quantity lookups it replaced, one evaluation of the first
stage over a population, and the memory of both tables opened together."""

import argparse
import dataclasses
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from analogsizer import lut, stage1

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "blocks" / "ota_bulk.sizes.yaml"
CANDIDATES = 225
CORNERS = (5, 3)  # the tables' corners by temperatures
SEED = 20
NAMES = ("id", "gm", "gmb", "gds", "cgg", "cgd", "cdd", "cgdol", "cjd")
# Random points span the tables, but VGS starts at 0.2 V because the few undefined nodes (l = 0.13 um, VGS up to
# 0.15 V, VBS from 0.5 V) make the old code raise.
SPAN = {"l": (0.13, 10.0), "w": (0.15, 5.0), "vgs": (0.2, 1.2), "vds": (0.025, 1.2), "vbs": (-0.6, 0.6)}
# A value below FLOOR times its quantity's largest magnitude is compared against that floor instead.
FLOOR = 1e-6
# the stage1 bench's common mode and side current, and the specification's supply at every corner
VCM, ISIDE, VDD = 0.9, 0.7e-6, 1.2
SPREAD = 2.0  # each varied size from half to twice the built one
LOOKUP = (1.0, 0.5, 0.5, 0.6, 0.2)  # l, w, vgs, vds, vbs


# The first stage's DC point over a population, written out here for the benchmark: analogsizer size reads the
# same equations from blocks/ota_bulk_stage1.yaml, one design at a time.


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


def stage_bias(nmos, pmos, m1, m2, m3, vdd, vcm, iside):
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
    return [(device.l, device.finger_w, device.w * device.units) for device in (stage[p] for p in stage1.DEVICES)]


def status():
    """{VmRSS, VmHWM} of this process in kB."""
    fields = dict(line.split(":", 1) for line in open("/proc/self/status"))
    return {name: int(fields[name].split()[0]) for name in ("VmRSS", "VmHWM")}


def timed(function, repeats):
    """The result of one warm-up call and the seconds of each of repeats calls after it."""
    result = function()
    seconds = []
    for _ in range(repeats):
        start = time.perf_counter()
        function()
        seconds.append(time.perf_counter() - start)
    return result, seconds


def points():
    """(l, w, vgs, vds, vbs), l and w one a candidate, the bias one a candidate and corner."""
    rng = np.random.default_rng(SEED)
    drawn = {}
    for name, (low, high) in SPAN.items():
        if name in ("l", "w"):
            drawn[name] = np.exp(rng.uniform(math.log(low), math.log(high), (CANDIDATES, 1, 1)))
        else:
            drawn[name] = rng.uniform(low, high, (CANDIDATES, *CORNERS))
    return tuple(drawn[name] for name in lut.LOOKUP_AXES)


def stage_population(built):
    """M1 as built, and M2 and M3 varied around the built stage, one element a candidate. The first candidate is
    the built stage."""
    rng = np.random.default_rng(SEED)
    varied = [built[0]]
    for l, finger, width in built[1:]:
        factor = np.exp(rng.uniform(-math.log(SPREAD), math.log(SPREAD), (3, CANDIDATES)))
        factor[:, 0] = 1.0
        length = np.clip(l * factor[0], *SPAN["l"])
        finger = np.clip(finger * factor[1], *SPAN["w"])
        varied.append((length, finger, np.maximum(width * factor[2], finger)))
    return varied


def old_module(revision, folder):
    """analogsizer/lut.py of an earlier commit, written to folder with its relative imports made absolute."""
    result = subprocess.run(["git", "show", f"{revision}:analogsizer/lut.py"], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"lookup_speed: git show {revision}:analogsizer/lut.py failed:\n{result.stderr}")
    text = re.sub(r"(?m)^from \.(\w*) import ", lambda found: f"from analogsizer{'.' if found[1] else ''}"
                  f"{found[1]} import ", result.stdout)
    if re.search(r"(?m)^\s*from \.", text):
        sys.exit(f"lookup_speed: {revision}:analogsizer/lut.py has a relative import that was not rewritten")
    path = Path(folder) / "lut_old.py"
    path.write_text(text)
    return path


# each of these runs in a fresh interpreter and returns a dict for JSON

def whole_device(settings):
    """The new lookup at every point, per_corner, all nine quantities from one call."""
    import h5netcdf  # noqa: F401
    import xarray  # noqa: F401

    before = status()
    start = time.monotonic()
    table = lut.Table(settings["table"])
    opened = time.monotonic() - start
    after = status()
    if table.shape != CORNERS:
        sys.exit(f"lookup_speed: {table.path} has {table.shape} corners and temperatures, not {CORNERS}")
    arguments = points()

    def nine():
        found = table.lookup(*arguments, per_corner=True)
        return found, [getattr(found, name) for name in NAMES]

    (found, values), seconds = timed(nine, settings["repeats"])
    np.savez(settings["out"], **dict(zip(NAMES, values)))
    return {"seconds": seconds, "masked": int((~found.inside).sum()), "open_s": opened, "imported": before,
            "opened": after}


def per_quantity(settings):
    """The old per-quantity lookups at the same points, once as one call of every point and once as one call
    per corner, each taking every point's own corner."""
    spec = importlib.util.spec_from_file_location("lut_old", settings["module"])
    old = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(old)
    import h5netcdf  # noqa: F401
    import scipy.interpolate  # noqa: F401
    import xarray  # noqa: F401

    before = status()
    start = time.monotonic()
    table = old.Table(settings["table"])
    opened = time.monotonic() - start
    after = status()
    arguments = [np.broadcast_to(value, (CANDIDATES, *CORNERS)) for value in points()]

    def nine(given, pick):
        current = pick(table.id_w(*given))
        parts = table.drain_parts(*given)
        return [current, pick(table.gm_id(*given)) * current, pick(table.gmb_id(*given)) * current,
                pick(table.gds_id(*given)) * current, pick(table.cgg_w(*given)),
                *(pick(parts[name]) for name in ("cgd", "cdd", "cgdol", "cjd"))]

    # one call: every point at every corner, then each point's own
    flat = [value.reshape(-1) for value in arguments]
    own = np.arange(flat[0].size)
    count = math.prod(CORNERS)

    def one_call():
        return nine(flat, lambda value: value.reshape(-1, count)[own, own % count].reshape(CANDIDATES, *CORNERS))

    # one call per corner
    def per_corner():
        values = np.empty((len(NAMES), CANDIDATES, *CORNERS))
        for corner in range(CORNERS[0]):
            for temp in range(CORNERS[1]):
                given = [value[:, corner, temp] for value in arguments]
                values[:, :, corner, temp] = nine(given, lambda value: value[:, corner, temp])
        return list(values)

    single, single_seconds = timed(one_call, settings["repeats"])
    split, split_seconds = timed(per_corner, settings["repeats"])
    agree = max(float(np.max(np.abs(a - b) / np.maximum(np.abs(a), 1e-300))) for a, b in zip(single, split))
    np.savez(settings["out"], **dict(zip(NAMES, single)))
    return {"one_call": single_seconds, "per_corner": split_seconds, "ways_differ": agree, "open_s": opened,
            "imported": before, "opened": after}


def stage(settings):
    """stage_bias over the population at every corner, repeated."""
    nmos, pmos = (lut.Table(Path(settings["tables"]) / f"{device}.nc") for device in lut.DEVICES)
    m1, m2, m3 = stage_population(lookup_devices(stage1.stage_sizes(SIZES)))
    vdd = np.full(nmos.shape, VDD)

    def evaluate():
        calls = nmos.lookups + pmos.lookups
        solved = stage_bias(nmos, pmos, m1, m2, m3, vdd, VCM, ISIDE)
        return solved, nmos.lookups + pmos.lookups - calls

    (solved, lookups), seconds = timed(evaluate, settings["repeats"])
    masked = solved.reason != lut.INSIDE
    built = solved.v1[0]
    return {"seconds": seconds, "lookups": lookups, "evaluations": solved.evaluations,
            "masked_candidates": int(masked.any(axis=(1, 2)).sum()), "masked_elements": int(masked.sum()),
            "reasons": {lut.REASONS[int(reason)]: int((solved.reason == reason).sum())
                        for reason in np.unique(solved.reason[masked])},
            "built_v1": [float(np.nanmin(built)), float(np.nanmax(built))],
            "built_g1": [float(np.nanmin(solved.g1[0])), float(np.nanmax(solved.g1[0]))]}


def memory(settings):
    """Both tables opened in one process, then one lookup on each."""
    import h5netcdf  # noqa: F401
    import xarray  # noqa: F401

    found = {"imported": status(), "open_s": {}}
    tables = []
    for device in lut.DEVICES:
        start = time.monotonic()
        tables.append(lut.Table(Path(settings["tables"]) / f"{device}.nc"))
        found["open_s"][device] = time.monotonic() - start
    found["opened"] = status()
    start = time.monotonic()
    for table in tables:
        table.lookup(*LOOKUP).require()
    found["lookup_s"] = time.monotonic() - start
    found["looked"] = status()
    return found


CHILDREN = {"whole_device": whole_device, "per_quantity": per_quantity, "stage": stage, "memory": memory}


def child(kind, settings):
    """The dict of one kind of run, from a fresh interpreter on the same core."""
    result = subprocess.run([sys.executable, __file__, "--child", kind, json.dumps(settings)], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"lookup_speed: the {kind} run failed:\n{result.stderr}")
    return json.loads(result.stdout.splitlines()[-1])


def spread(seconds):
    return f"median {1e3 * np.median(seconds):.1f} ms (fastest {1e3 * min(seconds):.1f} ms)"


def megabytes(found, stage_name):
    return f"VmRSS {found[stage_name]['VmRSS'] / 1024:.0f} MB, VmHWM {found[stage_name]['VmHWM'] / 1024:.0f} MB"


def compare(new_path, old_path):
    """Largest relative difference of each quantity between the two lookups, and of the single finger's cgd and
    cdd, from which the intrinsic ones are formed."""
    worst = {}
    with np.load(new_path) as new_file, np.load(old_path) as old_file:
        new, old = dict(new_file), dict(old_file)
    for values in (new, old):
        values["cgd + cgdol"] = values["cgd"] + values["cgdol"]
        values["cdd + cgdol + cjd"] = values["cdd"] + values["cgdol"] + values["cjd"]
    for name in new:
        scale = max(np.abs(old[name]).max(), np.abs(new[name]).max())
        difference = np.abs(new[name] - old[name]) / np.maximum(np.abs(old[name]), FLOOR * scale)
        worst[name] = float(difference.max())
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/lut", help="folder of the full tables that make lut wrote "
                        "(default %(default)s)")
    parser.add_argument("--core", type=int, default=7, help="the one core of every run (default %(default)s)")
    parser.add_argument("--old", default="c1dfb22", help="commit whose analogsizer/lut.py gives the per-quantity "
                        "lookups (default %(default)s)")
    parser.add_argument("--repeats", type=int, default=20, help="timed calls after a warm-up call, of each lookup "
                        "and of the stage (default %(default)s)")
    parser.add_argument("--rounds", type=int, default=3, help="fresh interpreters that open both tables "
                        "(default %(default)s)")
    parser.add_argument("--child", nargs=2, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.child:
        kind, settings = args.child
        print(json.dumps(CHILDREN[kind](json.loads(settings))))
        return

    tables = (ROOT / args.tables).resolve()
    for device in lut.DEVICES:
        if not (tables / f"{device}.nc").is_file():
            sys.exit(f"lookup_speed: {tables / device}.nc: no table; make lut writes it")
    if args.core not in os.sched_getaffinity(0):
        sys.exit(f"lookup_speed: core {args.core} is not among this process's cores")
    os.sched_setaffinity(0, {args.core})  # the runs below inherit it
    count = CANDIDATES * math.prod(CORNERS)
    print(f"core {args.core}, {args.repeats} timed calls after a warm-up call, per-quantity lookups of {args.old}")

    # whole-device lookup against per-quantity lookups
    with tempfile.TemporaryDirectory(prefix="lookup_speed_") as folder:
        module = old_module(args.old, folder)
        print(f"{CANDIDATES} candidates by {CORNERS[0]} corners by {CORNERS[1]} temperatures, {count} points, "
              f"each with its own bias, seed {SEED}, nine quantities")
        for device in lut.DEVICES:
            table = str(tables / f"{device}.nc")
            new_out, old_out = Path(folder) / f"new_{device}.npz", Path(folder) / f"old_{device}.npz"
            new = child("whole_device", {"table": table, "repeats": args.repeats, "out": str(new_out)})
            old = child("per_quantity", {"table": table, "repeats": args.repeats, "out": str(old_out),
                                         "module": str(module)})
            if new["masked"]:
                sys.exit(f"lookup_speed: {device}: {new['masked']} points masked by the new lookup")
            fastest = min(np.median(old["one_call"]), np.median(old["per_corner"]))
            baseline = "one call" if fastest == np.median(old["one_call"]) else "one call per corner"
            ours = np.median(new["seconds"])
            print(f"{device}: whole device, one call: {spread(new['seconds'])}, {count / ours:,.0f} points/s")
            print(f"{device}: per quantity ({args.old}), one call of {count} points each: {spread(old['one_call'])}; "
                  f"one call of {CANDIDATES} points per corner each: {spread(old['per_corner'])}; "
                  f"{baseline} is faster, {count / fastest:,.0f} points/s; ratio {fastest / ours:.1f}")
            worst = compare(new_out, old_out)
            largest = max(worst[name] for name in NAMES)
            print(f"  largest relative difference, whole device against per quantity: {largest:.1e} "
                  f"({', '.join(f'{name} {value:.1e}' for name, value in worst.items())}); the old code's two ways "
                  f"differ by {old['ways_differ']:.1e}")
            print(f"  opening in its own process: whole device {new['open_s']:.2f} s, {megabytes(new, 'opened')}; "
                  f"per quantity {old['open_s']:.2f} s, {megabytes(old, 'opened')}; "
                  f"after the imports {megabytes(new, 'imported')} and {megabytes(old, 'imported')}")

    # the first stage over a population
    found = child("stage", {"tables": str(tables), "repeats": args.repeats})
    print(f"stage_bias, {CANDIDATES} candidates at {math.prod(CORNERS)} corners (M2 and M3 from 1/{SPREAD:g} to "
          f"{SPREAD:g} times the built sizes, seed {SEED}): {spread(found['seconds'])}, {found['lookups']} lookup "
          f"calls, {found['evaluations']} function evaluations, {found['masked_candidates']} candidates masked "
          f"({found['masked_elements']} elements: {found['reasons'] or 'none'})")
    print(f"  the built stage: V1 {1e3 * found['built_v1'][0]:.1f} to {1e3 * found['built_v1'][1]:.1f} mV, "
          f"G1 {1e6 * found['built_g1'][0]:.3f} to {1e6 * found['built_g1'][1]:.3f} uS")

    # both tables in one process
    for number in range(1, args.rounds + 1):
        found = child("memory", {"tables": str(tables)})
        opened = ", ".join(f"{device} {seconds:.2f} s" for device, seconds in found["open_s"].items())
        print(f"round {number}: lut.Table {opened}, one lookup on each {1e3 * found['lookup_s']:.1f} ms; "
              + "; ".join(f"{stage_name} {megabytes(found, stage_name)}"
                          for stage_name in ("imported", "opened", "looked")))


if __name__ == "__main__":
    main()
