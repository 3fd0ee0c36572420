# Benchmarks

These figures come from `taskset -c 0,1 python3 benchmarks/lut_speed.py --folder /tmp/bench`, run once at commit bbec8a5 on this machine (8 cores, of which the benchmark was given two). Other work of ours ran on the remaining six cores during part of the run. They are measurements, not tests, and CI does not run them.

## analogsizer lut

| run | decks | points | time | points per second |
|---|---|---|---|---|
| both devices, 5 corners by 3 temperatures, full grid, `--jobs 2` on two cores | 360 | 21,168,000 | 246.5 s | 85,869 |

A point is one bias (l, vgs, vds, vbs) at one corner and temperature, with all five quantities. Single runs of one deck by hand (sg13_lv_nmos, typ, 27 C, L = 1 um) took 1.47 s, 1.25 s of it when the deck saved no PSP vector, and a deck with one op point 0.17 s, which is the start of ngspice and the loading of the models.

## Two decks at once

The same deck (sg13_lv_nmos, typ, 27 C, L = 1 um, full grid) was started twice at the same moment, both processes on the same two cores, once with the kit's .spiceinit as it stands and once with `set num_threads=1` added.

| .spiceinit | both decks finished after |
|---|---|
| with `set num_threads=1` | 1.68 s |
| the kit's, without it | not finished when ended at 120 s |

## pygmid

The ratio to pygmid's techsweep was not measured. pygmid 1.2.12, the newest on PyPI, runs its techsweep (pygmid.sweep) through Spectre and reads Spectre's PSF output, and this machine has no `spectre`. pygmid 1.2.0 and 1.0.1 were read as well and also call Spectre. The row stays on signoff/pending.
