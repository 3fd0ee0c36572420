# Benchmarks

These are measurements, not tests, and CI does not run them. The machine has 8 cores, and its speed varied about twofold between sessions (below), so each figure names the session's command and commit.

## analogsizer lut against a point-by-point sweep

benchmarks/lut_speed.py runs `analogsizer lut` and a sweep of our own that visits the same points one at a time, both on one core, on a small shared grid: sg13_lv_nmos, typ, 27 C, L = 1 and 2 um, the five finger widths, VGS and VDS as in the full table (49 and 30 values) and VBS = -0.6, 0 and +0.6 V, 44,100 points. The point-by-point deck holds the same five single-finger instances as the table's deck and saves the same PSP vectors, and in place of the dc sweep it runs nested `foreach` loops over VBS, VDS and VGS with `alter` and one `op` at each point, which is how the IIC-JKU course on this kit builds its tables. Both are run three times in one session, alternating, and after each round every stored quantity of the table is compared with the op points: the largest relative difference was 6.0e-8 (gds), which is the table's single precision.

Command: `taskset -c 4,5 python3 benchmarks/lut_speed.py --folder /tmp/p15/bench2`, commit 24b6cbc, single-core runs on core 4.

| round | analogsizer lut | points per second | point by point (in ngspice) | points per second | ratio |
|---|---|---|---|---|---|
| 1 | 2.63 s | 16,745 | 15.85 s (14.88 s) | 2,783 | 6.0 |
| 2 | 2.47 s | 17,877 | 15.68 s (14.72 s) | 2,812 | 6.4 |
| 3 | 2.49 s | 17,739 | 15.39 s (14.41 s) | 2,866 | 6.2 |

`analogsizer lut` is about six times as fast as the point-by-point sweep on the same core. Its time includes the Python start, the read of the raw file and the write of the netCDF file.

## Both full tables

| command | session | VDS axis | time |
|---|---|---|---|
| `taskset -c 0,1 make lut`, commit 0a6ece5 | earlier session | 25 mV steps, 48 values | 495 s |
| `taskset -c 0,1 make lut`, commit 0a6ece5 | this session | 25 mV steps, 48 values | 1058 s |
| `taskset -c 0,1 make lut`, the tree that became commit 08954e4 (it differed in a comment and line breaks only) | this session | 25 mV to 0.5 V, 50 mV to 0.8 V, 100 mV to 1.2 V, 30 values | 538 s |

Each full table with the 30 VDS values holds 17,199,000 points of each quantity (2 x 180 decks) and takes 619 MB. What the coarser VDS steps cost in accuracy is in doc/lut.md (Grid and storage, Accuracy).

## Opening a full table

The same command opens each full table that `make lut` wrote three times, each in a fresh interpreter on core 4, and reads /proc/self/status after the imports, after `lut.Table(path)` and after one lookup (gm_id at L = 1 um, w = 0.5 um, VGS = 0.5 V, VDS = 0.6 V, VBS = +0.2 V).

| table | lut.Table(path) | one lookup | VmRSS after the imports | VmRSS opened | VmHWM (peak) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2.42 to 3.38 s | 2.2 to 2.4 ms | 124 MB | 812 MB | 1,534 MB |
| sg13_lv_pmos | 2.29 to 2.42 s | 2.0 to 2.3 ms | 124 MB | 812 MB | 1,534 MB |

An opened table keeps nine planes and one mask in single precision, 688 MB over the interpreter's 124 MB. The peak of 1.53 GB is reached while the planes are formed, one quantity at a time, and stays under the budget of 2 GB.

## Two decks at once

The table's deck (sg13_lv_nmos, typ, 27 C, L = 1 um, full grid) was started twice at the same moment, both processes on cores 4 and 5, once with `set num_threads=1` in .spiceinit and once with the kit's .spiceinit as it stands.

| .spiceinit | both decks finished after |
|---|---|
| with `set num_threads=1` | 2.81 s |
| the kit's, without it | not finished when ended at 120 s |
