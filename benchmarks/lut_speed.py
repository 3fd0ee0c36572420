#!/usr/bin/env python3
"""Speed of analogsizer lut on two cores, and two of its decks run at once with and without one thread a run."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from analogsizer import lut, ngspice

TIMEOUT_S = 120  # a pair of decks that stalls is ended here and reported as not finished


def pair(folder, cores, one_thread):
    """Seconds for two copies of one deck started together on the same cores, or None if they stalled."""
    text = lut.deck("sg13_lv_nmos", "typ", 27.0, 1.0, lut.FULL)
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
                                  preexec_fn=lambda: os.sched_setaffinity(0, cores)) for run in runs]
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/benchmarks", help="run folders and tables (default %(default)s)")
    args = parser.parse_args()
    folder = Path(args.folder)
    cores = sorted(os.sched_getaffinity(0))[:2]
    if len(cores) < 2:
        sys.exit("lut_speed: needs two cores")

    print(f"cores {cores[0]} and {cores[1]}")
    for one_thread in (True, False):
        seconds = pair(folder, set(cores), one_thread)
        label = "with set num_threads=1" if one_thread else "without set num_threads=1"
        print(f"two decks at once {label}: " + (f"{seconds:.2f} s" if seconds else f"not finished in {TIMEOUT_S} s"))

    total_points, start = 0, time.monotonic()
    for device in lut.DEVICES:
        command = [sys.executable, "-m", "analogsizer", "lut", "--device", device, "--jobs", "2",
                   "--out", str(folder / f"{device}.nc"), "--runs", str(folder / "runs")]
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                preexec_fn=lambda: os.sched_setaffinity(0, set(cores)))
        if result.returncode != 0:
            sys.exit(f"lut_speed: {' '.join(command)} failed:\n{result.stderr}")
        total_points += len(lut.CORNERS) * 3 * lut.FULL.points
    seconds = time.monotonic() - start
    print(f"analogsizer lut, both devices, 15 corner and temperature points: {seconds:.1f} s, "
          f"{total_points} points, {total_points / seconds:.0f} points/s")

    spectre = shutil.which("spectre")
    print(f"pygmid's techsweep needs spectre: {spectre or 'not on PATH, so not run'}")


if __name__ == "__main__":
    main()
