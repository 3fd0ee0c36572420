#!/usr/bin/env python3
"""Speed of analogsizer lut against a point-by-point op sweep, the cost of opening a full table, and two decks
run at once."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from analogsizer import lut, ngspice

TIMEOUT_S = 120  # a pair of decks that stalls is ended here and reported as not finished
DEVICE, CORNER, TEMP = "sg13_lv_nmos", "typ", 27.0
SHARED = lut.Grid(l=(1.0, 2.0), w=lut.FULL.w, vgs=lut.FULL.vgs, vds=lut.FULL.vds, vbs=(-0.6, 0.0, 0.6))
POINTS = "points.raw"
# The table is float32, which alone leaves a relative difference of about 6e-8. A value below FLOOR times its
# quantity's largest magnitude is compared against that floor instead, because a relative difference means
# little near zero.
TOLERANCE = 1e-4
FLOOR = 1e-6
LOOKUP = (1.0, 0.5, 0.5, 0.6, 0.2)  # l, w, vgs, vds, vbs


def pinned(cores):
    return lambda: os.sched_setaffinity(0, cores)


def pair(folder, cores, one_thread):
    """Seconds for two copies of one deck started together on the same cores, or None if they stalled."""
    text = lut.deck(DEVICE, CORNER, TEMP, 1.0, lut.FULL)
    init = ngspice.spiceinit() if one_thread else ngspice.spiceinit().replace("\nset num_threads=1\n", "\n")
    runs = []
    for index in range(2):
        run = folder / f"{'one' if one_thread else 'default'}_thread_{index}"
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        (run / "deck.spice").write_text(text)
        (run / ".spiceinit").write_text(init)
        runs.append(run)

    start = time.monotonic()
    processes = [subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=run, env=ngspice.environment(),
                                  stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                  preexec_fn=pinned(cores)) for run in runs]
    finished = True
    for process in processes:
        try:
            process.wait(timeout=max(0.0, TIMEOUT_S - (time.monotonic() - start)))
        except subprocess.TimeoutExpired:
            finished = False
    for process in processes:
        if process.poll() is None:
            process.kill()
            process.wait()
    if not finished or any(process.returncode != 0 for process in processes):
        return None
    return time.monotonic() - start


def table_run(grid, out, runs, core):
    """Seconds of one analogsizer lut command on one core, at one corner and temperature."""
    spans = {name: ",".join(f"{part.start:g}:{part.stop:g}:{part.step:g}" for part in sweep.parts)
             for name, sweep in (("vgs", grid.vgs), ("vds", grid.vds))}
    bulk = grid.vbs
    step = bulk[1] - bulk[0]
    command = [sys.executable, "-m", "analogsizer", "lut", "--device", DEVICE, "--corners", CORNER,
               "--temps", f"{TEMP:g}", "--lengths", ",".join(f"{l:g}" for l in grid.l),
               "--widths", ",".join(f"{w:g}" for w in grid.w), "--vgs", spans["vgs"], "--vds", spans["vds"],
               "--vbs", f"{bulk[0]:g}:{bulk[-1]:g}:{step:g}", "--jobs", "1", "--out", str(out), "--runs", str(runs)]
    start = time.monotonic()
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            preexec_fn=pinned({core}))
    seconds = time.monotonic() - start
    if result.returncode != 0:
        sys.exit(f"lut_speed: {' '.join(command)} failed:\n{result.stderr}")
    return seconds, " ".join(["analogsizer", *command[3:]])


def point_deck(device, corner, temp, l, grid):
    """lut's netlist of the same instances, with one op run at every point in place of the dc sweep."""
    netlist, found, _ = lut.deck(device, corner, temp, l, grid).partition("\n.control\n")
    if not found:
        sys.exit("lut_speed: lut.deck has no .control block to replace")
    sign = lut.DEVICES[device]
    vectors = " ".join(["v(g) v(d) v(b)", *(lut.vector(device, finger, psp) for finger in range(len(grid.w))
                                           for psp in lut.SAVED)])

    def volts(values):
        return " ".join(f"{sign * value + 0.0:.6g}" for value in values)

    # Every op makes a new plot, and destroy keeps ngspice from holding thousands of them.
    return "\n".join([
        netlist,
        ".control",
        "set filetype=binary",
        "set appendwrite",
        f"save {vectors}",
        f"foreach vb {volts(grid.vbs)}",
        "  alter vb dc = $vb",
        f"  foreach vd {volts(grid.vds.values)}",
        "    alter vd dc = $vd",
        f"    foreach vg {volts(grid.vgs.values)}",
        "      alter vg dc = $vg",
        "      op",
        f"      write {POINTS} {vectors}",
        "      destroy all",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ])


def point_sweep(device, corner, temp, l, grid, folder):
    """{quantity: array (w, vgs, vds, vbs)} per um of finger width, from one op run a point, and the seconds
    that ngspice took."""
    start = time.monotonic()
    output = ngspice.run_text(f"points_{device}.spice", point_deck(device, corner, temp, l, grid), folder)
    simulated = time.monotonic() - start
    faults = [line.strip() for line in output.splitlines() if ngspice.FAULT.search(line)]
    if faults:
        sys.exit(f"lut_speed: {folder}: ngspice reported: {faults[0]}")
    plots = lut.read_raw(folder / POINTS)
    gate, drain, bulk = grid.vgs.values, grid.vds.values, np.array(grid.vbs)
    shape = (len(bulk), len(drain), len(gate))
    if len(plots) != np.prod(shape) or any(block.shape[0] != 1 for _, block in plots):
        sys.exit(f"lut_speed: {folder}: {len(plots)} op points in {POINTS} for a grid of {np.prod(shape)}")

    names = plots[0][0]
    if any(other != names for other, _ in plots):
        sys.exit(f"lut_speed: {folder}: the op points do not all hold the same vectors")
    block = np.concatenate([block for _, block in plots])
    try:
        planes, others = lut.per_um(names, block, device, grid.w, f"{folder}: {POINTS}")
    except ngspice.RunError as error:
        sys.exit(f"lut_speed: {error}")
    missing = [name for name in ("v(g)", "v(d)", "v(b)") if name not in others]
    if missing:
        sys.exit(f"lut_speed: {folder}: no vector {missing[0]} in {POINTS}")

    # order of the loops: vbs, vds, vgs
    sign = lut.DEVICES[device]
    expected = {"v(g)": gate[None, None, :], "v(d)": drain[None, :, None], "v(b)": bulk[:, None, None]}
    for name, values in expected.items():
        if not np.allclose(sign * block[:, others[name]].reshape(shape), values, atol=1e-9):
            sys.exit(f"lut_speed: {folder}: {name} of the op points is not the grid's")

    values = {name: plane.reshape(len(grid.w), *shape).transpose(0, 3, 2, 1) for name, plane in planes.items()}
    (folder / POINTS).unlink()
    return values, simulated


def point_run(grid, folder, core):
    """Seconds in all and in ngspice, and {quantity: array (l, w, vgs, vds, vbs)}, of the point-by-point sweep
    on one core."""
    os.sched_setaffinity(0, {core})
    start = time.monotonic()
    results = [point_sweep(DEVICE, CORNER, TEMP, l, grid, folder / f"l{l:g}") for l in grid.l]
    seconds = time.monotonic() - start
    values = {name: np.stack([planes[name] for planes, _ in results]) for name in lut.QUANTITIES}
    return seconds, sum(simulated for _, simulated in results), values


def compare(table_path, points):
    """Largest relative difference of each quantity between the table and the op runs."""
    import xarray

    worst = {}
    with xarray.open_dataset(table_path, engine="h5netcdf") as dataset:
        for name, ours in points.items():
            stored = dataset[name].sel(corner=CORNER, temp=TEMP).values.astype(float)
            scale = max(np.abs(ours).max(), np.abs(stored).max())
            if scale == 0:
                worst[name] = 0.0
                continue
            difference = np.abs(stored - ours) / np.maximum(np.abs(ours), FLOOR * scale)
            worst[name] = float(difference.max())
    return worst


OPEN = """
import json, sys, time
from analogsizer import lut
import xarray, scipy.interpolate

def status():
    fields = dict(line.split(":", 1) for line in open("/proc/self/status"))
    return {name: int(fields[name].split()[0]) for name in ("VmRSS", "VmHWM")}

before = status()
start = time.monotonic()
table = lut.Table(sys.argv[1])
opened = time.monotonic()
after_open = status()
table.gm_id(*json.loads(sys.argv[2]))
looked = time.monotonic()
print(json.dumps({"imported": before, "opened": after_open, "looked": status(),
                  "open_s": opened - start, "lookup_s": looked - opened}))
"""


def open_table(path, core):
    """Seconds and kB of lut.Table(path) in a fresh interpreter, and after one lookup."""
    result = subprocess.run([sys.executable, "-c", OPEN, str(path), json.dumps(LOOKUP)], stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, preexec_fn=pinned({core}))
    if result.returncode != 0:
        sys.exit(f"lut_speed: opening {path} failed:\n{result.stderr}")
    return json.loads(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/benchmarks", help="run folders and tables (default %(default)s)")
    parser.add_argument("--tables", default="build/lut", help="folder of the full tables that make lut wrote "
                        "(default %(default)s)")
    parser.add_argument("--rounds", type=int, default=3, help="runs of each sweep and opens of each table "
                        "(default %(default)s)")
    args = parser.parse_args()
    folder = Path(args.folder)
    cores = sorted(os.sched_getaffinity(0))[:2]
    if len(cores) < 2:
        sys.exit("lut_speed: needs two cores")
    core = cores[0]
    print(f"cores {cores[0]} and {cores[1]}, single-core runs on core {core}")

    # two decks at once
    for one_thread in (True, False):
        seconds = pair(folder, set(cores), one_thread)
        label = "with set num_threads=1" if one_thread else "without set num_threads=1"
        print(f"two decks at once {label}: " + (f"{seconds:.2f} s" if seconds else f"not finished in {TIMEOUT_S} s"))

    # dc sweep against op points on the shared grid
    points = SHARED.points
    print(f"shared grid: {DEVICE}, {CORNER}, {TEMP:g} C, l {SHARED.l}, w {SHARED.w}, "
          f"vgs {len(SHARED.vgs.values)}, vds {len(SHARED.vds.values)}, vbs {SHARED.vbs}, {points} points")
    table_path = folder / "shared" / f"{DEVICE}.nc"
    affinity = os.sched_getaffinity(0)
    for number in range(1, args.rounds + 1):
        table_seconds, command = table_run(SHARED, table_path, folder / "shared" / "runs", core)
        if number == 1:
            print(command)
        try:
            point_seconds, simulated, values = point_run(SHARED, folder / "points", core)
        finally:
            os.sched_setaffinity(0, affinity)
        print(f"round {number}: analogsizer lut {table_seconds:.2f} s, {points / table_seconds:.0f} points/s; "
              f"point by point {point_seconds:.2f} s ({simulated:.2f} s of it in ngspice), "
              f"{points / point_seconds:.0f} points/s; ratio {point_seconds / table_seconds:.1f}")

        worst = compare(table_path, values)
        print("  largest relative difference, table against op points: "
              + ", ".join(f"{name} {value:.1e}" for name, value in worst.items()))
        failed = [name for name, value in worst.items() if not value <= TOLERANCE]  # NaN fails too
        if failed:
            sys.exit(f"lut_speed: the table and the op points differ by more than {TOLERANCE:g} in "
                     f"{', '.join(failed)}")

    # opening the full tables
    for number in range(1, args.rounds + 1):
        for device in lut.DEVICES:
            path = Path(args.tables) / f"{device}.nc"
            if not path.is_file():
                sys.exit(f"lut_speed: {path}: no table; make lut writes it")
            found = open_table(path, core)
            print(f"round {number}: lut.Table({path}) {found['open_s']:.2f} s, one lookup "
                  f"{found['lookup_s'] * 1e3:.1f} ms; kB "
                  + "; ".join(f"{stage} VmRSS {found[stage]['VmRSS']} VmHWM {found[stage]['VmHWM']}"
                              for stage in ("imported", "opened", "looked")))


if __name__ == "__main__":
    main()
