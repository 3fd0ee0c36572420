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
| `taskset -c 0,1 make lut`, the working tree on c1dfb22, committed as the lookup rewrite, with six finger widths from 0.15 um | the session of the lookup rewrite | 30 values as above | 435 s |

Each full table with the 30 VDS values and five finger widths holds 17,199,000 points of each quantity (2 x 180 decks) and takes 619 MB. With the sixth finger width of 0.15 um it holds 20,638,800 points and takes 743 MB, and 826 MB with the source junction's conductance gjs as a tenth quantity. What the coarser VDS steps cost in accuracy is in doc/lut.md (Grid and storage, Accuracy).

## Opening a full table

At commit 24b6cbc the same command opened each full table that `make lut` wrote three times, each in a fresh interpreter on core 4, and read /proc/self/status after the imports, after `lut.Table(path)` and after one lookup (gm_id at L = 1 um, w = 0.5 um, VGS = 0.5 V, VDS = 0.6 V, VBS = +0.2 V).

| table | lut.Table(path) | one lookup | VmRSS after the imports | VmRSS opened | VmHWM (peak) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 2.42 to 3.38 s | 2.2 to 2.4 ms | 124 MB | 812 MB | 1,534 MB |
| sg13_lv_pmos | 2.29 to 2.42 s | 2.0 to 2.3 ms | 124 MB | 812 MB | 1,534 MB |

These figures are of the old per-quantity Table, which was the same from commit 24b6cbc to c1dfb22, on the tables of five finger widths (619 MB). That Table keeps nine planes and one mask in single precision, 688 MB over the interpreter's 124 MB. The peak of 1.53 GB is reached while the planes are formed, one quantity at a time, and stays under the budget of 2 GB.

The lookup rewrite keeps one single-precision array of nine columns for each node, corner and temperature, and a mask of the undefined nodes, 728 MB for a table of six finger widths. It reads the file one corner and temperature at a time and never holds a whole quantity beside that array. benchmarks/lookup_speed.py opens both tables in one fresh interpreter, three times, and reads /proc/self/status after the imports (NumPy, analogsizer, xarray and h5netcdf), after `lut.Table(path)` of both and after one `lookup` on each at the point above.

Command: `python3 benchmarks/lookup_speed.py --core 7`, the working tree on c1dfb22, committed as the lookup rewrite. The script pins itself and every interpreter it starts to core 7. It was run twice, and the table gives the first run.

| round | lut.Table, sg13_lv_nmos | lut.Table, sg13_lv_pmos | one lookup on each, together | VmRSS after the imports | VmRSS opened | VmRSS after the lookup | VmHWM (peak) |
|---|---|---|---|---|---|---|---|
| 1 | 3.33 s | 4.06 s | 2.2 ms | 97 MB | 1,567 MB | 1,568 MB | 1,667 MB |
| 2 | 3.52 s | 3.73 s | 1.5 ms | 97 MB | 1,567 MB | 1,568 MB | 1,667 MB |
| 3 | 3.11 s | 3.14 s | 1.5 ms | 97 MB | 1,568 MB | 1,568 MB | 1,667 MB |

The second run gave the same memory to the MB and opened the tables in 3.0 to 3.7 s. With gjs as a tenth column, both tables opened in one fresh interpreter on core 7 (a plain script that read /proc/self/status, not benchmarks/lookup_speed.py) took 3.8 and 3.5 s, with 96 MB after the imports, 1,712 MB resident once opened and a peak of 1,833 MB, still under the 2 GB budget. Both tables of the rewrite together stay under the 2 GB budget, which one table of the old code came close to alone. The speed runs below open one table in each interpreter, so they give both codes on the same six-width tables (first run):

| code | table | lut.Table(path) | VmRSS after the imports | VmRSS opened | VmHWM (peak) |
|---|---|---|---|---|---|
| the lookup rewrite | sg13_lv_nmos | 3.88 s | 97 MB | 828 MB | 941 MB |
| the lookup rewrite | sg13_lv_pmos | 3.44 s | 97 MB | 829 MB | 941 MB |
| c1dfb22 | sg13_lv_nmos | 2.00 s | 137 MB | 928 MB | 1,774 MB |
| c1dfb22 | sg13_lv_pmos | 2.69 s | 138 MB | 928 MB | 1,774 MB |

The rewrite takes 0.7 to 1.9 s longer to open a table and peaks at about half the old code's memory. The old code's imports include SciPy, which the rewrite no longer needs for its lookups.

## Whole-device lookups against per-quantity lookups

A sizer evaluates a population of candidates at every corner, and each candidate has its own bias at each corner. benchmarks/lookup_speed.py draws such a population with a fixed seed (20): 225 candidates, each with its own L (0.13 to 10 um) and finger width (0.15 to 5 um), both log-uniform, and at each of the 15 corners and temperatures its own VGS (0.2 to 1.2 V), VDS (25 mV to 1.2 V) and VBS (-0.6 to +0.6 V), 3,375 points in all. VGS starts at 0.2 V because the old code raises at the few undefined nodes (L = 0.13 um, VGS up to 0.15 V and VBS from +0.5 V). Every point gets all nine quantities per um of finger width: id, gm, gmb, gds, cgg, cgd, cdd, cgdol and cjd.

The rewrite gives them from one `Table.lookup(l, w, vgs, vds, vbs, per_corner=True)`. The old code (analogsizer/lut.py of c1dfb22, loaded from git with its imports made absolute) needs nine plane lookups, through id_w, gm_id, gmb_id, gds_id, cgg_w and drain_parts (which makes four), and each of them returns every corner. It has no per-corner mode, so it is timed two ways. One is a call of all 3,375 points per quantity, keeping each point's own corner of the (3375, 5, 3) result. The other is 15 calls of 225 points per quantity, one at each corner. The faster way is the baseline, and that was the single call every time. Each code runs in its own fresh interpreter with one table open, on core 7, and every way is timed 20 times after a warm-up call. The table gives the medians of both runs of the command above.

| run | table | rewrite, one call | points per second | c1dfb22, one call per quantity | c1dfb22, 15 calls per quantity | points per second | ratio |
|---|---|---|---|---|---|---|---|
| 1 | sg13_lv_nmos | 17.0 ms | 198,549 | 272.8 ms | 335.7 ms | 12,371 | 16.0 |
| 1 | sg13_lv_pmos | 18.8 ms | 179,523 | 250.9 ms | 325.3 ms | 13,450 | 13.3 |
| 2 | sg13_lv_nmos | 16.1 ms | 209,969 | 255.0 ms | 357.0 ms | 13,235 | 15.9 |
| 2 | sg13_lv_pmos | 19.7 ms | 171,310 | 302.5 ms | 378.0 ms | 11,157 | 15.4 |

The whole-device lookup is 13 to 16 times as fast as the old per-quantity lookups. After each run the nine quantities of both codes are compared at every point, with a value below 1e-6 of its quantity's largest magnitude compared against that floor. id, gm, gmb, gds, cgg, cgdol and cjd agree to 2.9e-14 relative. Intrinsic cgd and cdd agree to 4.7e-10, because both codes form them as differences (cgd + cgdol less cgdol, for example), which lose digits in saturation where the intrinsic part is small. The interpolated sums themselves agree to 2.9e-14. The old code's two ways give exactly the same values.

## The first stage over a population

The function that was timed, `stage1.bias` at commit a6ad9df, now lives in the script as `stage_bias`, unchanged, because analogsizer size reads the stage's equations from its block description. It solves the first stage's VBP from the diode replica of M1 and V1 from I1 = I2(V1) + I3(V1), and gives G1 and the margin, for every candidate at every corner. The script keeps M1 as built (blocks/ota_bulk.sizes.yaml) and varies the length, finger width and whole width of M2 and M3, each by its own log-uniform factor from 0.5 to 2 (seed 20). Lengths are kept within 0.13 to 10 um and finger widths within 0.15 to 5 um, and no whole width is let below its finger. The built L of 10 um is the table's end, so the lengths of M2 and M3 lie between 5 and 10 um, and about half of them are at 10 um. The first candidate is the built stage. VCM is 0.9 V and the side current 0.7 uA, as in the stage1 bench, and VDD is 1.2 V at every corner. Both tables are open in one fresh interpreter on core 7, and one evaluation of the 225 candidates at 15 corners is timed 20 times after a warm-up call.

| run | one evaluation, median (fastest) | lookup calls | function evaluations of both solves and the figures | candidates masked |
|---|---|---|---|---|
| 1 | 231.1 ms (208.1 ms) | 52 | 26 | 0 |
| 2 | 241.6 ms (231.0 ms) | 52 | 26 | 0 |

The 52 lookup calls (nmos.lookups + pmos.lookups) are 13 on the pMOS table for VBP, three (one pMOS and two nMOS) for each of the 12 evaluations of V1's node and three for the final figures. No candidate was masked, so both solves settled on the tables for every candidate at every corner. The built stage came out at V1 = 138 to 307 mV and G1 = 0.66 to 1.62 uS over the corners.

## Two decks at once

The table's deck (sg13_lv_nmos, typ, 27 C, L = 1 um, full grid) was started twice at the same moment, both processes on cores 4 and 5, once with `set num_threads=1` in .spiceinit and once with the kit's .spiceinit as it stands.

| .spiceinit | both decks finished after |
|---|---|
| with `set num_threads=1` | 2.81 s |
| the kit's, without it | not finished when ended at 120 s |
