# gm/ID lookup tables

The sizer reads the kit's LV devices from two tables, build/lut/sg13_lv_nmos.nc and build/lut/sg13_lv_pmos.nc, which `analogsizer lut` sweeps in batch ngspice. `make lut` builds both at the five model corners and three temperatures that the sizer needs:

    analogsizer lut --device sg13_lv_nmos --corners typ,ss,ff,sf,fs --temps -40,27,125
    analogsizer lut --device sg13_lv_pmos --corners typ,ss,ff,sf,fs --temps -40,27,125

`typ` is the kit's mos_tt section, and ss, ff, sf and fs are mos_ss to mos_fs of cornerMOSlv.lib. Temperatures must lie within -40 to 125 C.

## Decks

Each device, corner, temperature and length is one deck in its own folder under build/lut/runs, for example build/lut/runs/sg13_lv_nmos_ss_m40C_l0.5. The deck holds one single-finger transistor for each finger width of the grid (XM0 to XM4), all with their source on ground and on the same gate, drain and bulk nodes. Because ideal sources fix every node, the instances do not disturb each other, and a deck of one width gives the same values bit for bit. The deck loads one `.lib cornerMOSlv.lib mos_CORNER` line and runs a `dc` sweep of VGS inside VDS once for every bulk voltage (`foreach` with `alter`). For every instance it saves ids, gm, gmb, gds and the capacitances cgg, cgsol, cgdol, lp_cgbov, cgd, cdd and cjd of the PSP instance, such as `@n.xm0.nsg13_lv_nmos[gm]`, into a binary raw file. The pMOS deck drives its nodes with the opposite sign, so its table is referred to the source with positive magnitudes, and a positive vbs is forward bias on both devices.

Every folder gets the kit's .spiceinit with `set num_threads=1` added, and ngspice runs with PDK=ihp-sg13g2. The decks are spread over the cores that the process may use by a process pool (`--jobs` sets the count). The function that runs one deck takes only its device, corner, temperature, length, grid and folder and returns arrays, so another executor with the concurrent.futures interface can take the pool's place.

A deck fails the whole command when ngspice exits with an error or prints one, when a vector is missing, when a sweep holds fewer points or other gate or drain voltages than the grid, or when any value is NaN or infinite. The raw file is deleted once it is read, and the deck and ngspice.log stay in the folder.

## Grid and storage

| axis | values | unit |
|---|---|---|
| corner | typ, ss, ff, sf, fs | |
| temp | -40, 27, 125 | C |
| l | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10 | um |
| w | 0.3, 0.5, 1, 2, 5, the width of one finger | um |
| vgs | 0 to 1.2 in 25 mV steps (49) | V |
| vds | 25 mV to 0.5 V in 25 mV steps, to 0.8 V in 50 mV steps and to 1.2 V in 100 mV steps (30) | V |
| vbs | -0.6 to +0.6 in 100 mV steps (13), positive is forward bias | V |

The finger width is an axis because the kit's devices do not scale with width. At VGS = 0.35 V, VDS = 0.6 V and VBS = 0 (typ, 27 C) the nMOS table gives a 1 um finger 18 % less current per um than a 5 um finger at L = 10 um and 48 % less at L = 0.13 um, and the width panel of the figures below shows it at each length. Devices of several fingers of one width scale exactly in id, gm, gmb, gds and the intrinsic capacitances, so the table holds single fingers. VDS starts at 25 mV because ids is exactly zero at VDS = 0, where every ratio to it is undefined. The forward range of VBS reaches M3's bulk, which sits on V1.

The VDS axis is coarser above 0.5 V to keep both tables within 12 minutes on two cores. With VDS at 25 mV over the whole range (48 values) `taskset -c 0,1 make lut` took 1058 s in one session (and 495 s in an earlier one, so the machine's speed varies about twofold), and the time is close to proportional to the VDS count. Each part of the axis is one `dc` sweep in the deck. Where to put the coarser steps was chosen with benchmarks/vds_steps.py, which takes tables swept at 25 mV over the whole range (typ, ss and ff at the three temperatures) and predicts each node that a coarser axis drops from its kept neighbours, the way the lookups interpolate. Of four axes of 30 values, 50 mV from 0.3 V misses gds/id by up to 10.4 % and cgd/W by up to 12.8 % just above 0.3 V, at the knee of long fingers in moderate inversion. The axis above misses by up to 5.2 % (gds/id) and 7.5 % (cgd/W) on the nMOS, and by up to 3.7 % and 5.2 % where VGS is at most 0.8 V; id/W, gm/id and cgg/W stay within 0.8 % on all four. These figures are the cost of the time budget, and two probe points of the accuracy test below sit where it shows.

The table is an xarray Dataset written as netCDF (HDF5, through h5netcdf) in single precision. It stores these quantities per um of finger width on the axes corner, temp, l, w, vgs, vds and vbs, and no ratios:

| name | unit | holds |
|---|---|---|
| id, gm, gmb, gds | A/um, S/um | PSP's ids, gm, gmb and gds |
| cgg | F/um | the gate's whole capacitance, PSP's cgg + cgsol + cgdol + lp_cgbov (intrinsic, gate to source and gate to drain overlaps, gate to bulk overlap) |
| cgd | F/um | the intrinsic gate to drain capacitance -dQg/dVd |
| cdd | F/um | the intrinsic drain capacitance dQd/dVd |
| cgdol | F/um | the gate to drain overlap of a single finger |
| cjd | F/um | the drain junction of a single finger, with the kit's drain area and perimeter for one finger |

cgd and cdd are kept apart from the overlap and junction because shared drains change the latter with the finger count, while the intrinsic parts scale with W. PSP's cgg alone leaves out the overlaps, which are most of the gate's capacitance at short lengths. The attributes of each variable say what it holds, and those of the file name the device, the corner sections and the command that wrote it. The file is written under a temporary name beside its place and renamed when whole, so a failed run leaves the earlier table, or none. Each table holds 17,199,000 points of each quantity and takes 619 MB.

`--lengths`, `--widths`, `--vgs`, `--vds` and `--vbs` give another grid (`--vds` takes several START:STOP:STEP sweeps separated by commas), which the tests use to stay short, and `--out` and `--runs` move the files.

## Lookups

`analogsizer.lut.Table(path)` opens a table. Every lookup takes l and the finger width w in um and vgs, vds and vbs in V, broadcasts them against each other, and returns an array whose last two axes are the table's corners and temperatures, so one call evaluates a device at all 15 points.

| method | returns | unit |
|---|---|---|
| `id_w(l, w, vgs, vds, vbs)` | id / W | A/um |
| `gm_id(...)`, `gmb_id(...)`, `gds_id(...)` | gm / id, gmb / id, gds / id | 1/V |
| `cgg_w(...)` | cgg / W, overlaps included | F/um |
| `cgd_w(...)` | (cgd + cgdol) / W of a single finger | F/um |
| `cdd_w(...)` | (cdd + cgdol + cjd) / W of a single finger | F/um |
| `drain_parts(...)` | cgd, cdd, cgdol and cjd / W apart, for a drawn finger count | F/um |
| `ft(...)` | gm / (2 pi cgg), with the whole cgg | Hz |
| `vgs_for(quantity, target, l, w, vds, vbs)` | the VGS at which id_w or gm_id equals target | V |

Interpolation is linear on the axes log(l), log(w), vgs, vds and vbs. id, gds/id and the capacitances are positive and are interpolated as logarithms, which follows the exponential current of weak inversion and the power laws in L and W. gm/id and gmb/id turn slightly negative at a few nodes, where gm or gmb does, and are interpolated as they are. Along VGS the lookup is therefore piecewise linear in log(id) and in gm/id, and `vgs_for` inverts it exactly within each 25 mV step. The VDS nodes need not be evenly spaced. Where a target is met twice along VGS, the higher VGS is taken, which is the usual branch of gm/id. Finger widths are not snapped to the axis: a finger of 0.34 um is looked up between the 0.3 and 0.5 um nodes.

An opened table keeps nine planes and one mask in single precision, with corner and temperature last, and closes the Dataset once they are formed. The resident memory and the time to open a full table are in doc/benchmarks.md.

A lookup off the grid raises `OutsideTable`, whose `axis` names the axis (l, w, vgs, vds or vbs) and whose message gives the table's range. The sizer will take it as an infeasible candidate. A lookup that gives any weight to a node where id, gds/id or a capacitance is not positive is an error that names the point, the corner and the temperature, and it never returns a number. The full nMOS table has such nodes: id is zero at 912 of them, all at L = 0.13 um, 125 C, VBS = +0.6 V and VGS up to 50 mV, with fingers of 0.3 and 0.5 um. A table written before the width axis existed fails when opened, with a message to rebuild it.

## Accuracy

tests/test_lut_accuracy.py holds the full tables to second simulations. It runs after `make lut`, which `make test` builds first.

The capacitances are held to AC currents. One finger of 1/1 um at VGS = VDS = 0.6 V and VBS = +0.2 V (typ, 27 C) is driven at 1 MHz on its gate and then on its drain, and the imaginary parts of the gate and drain currents give cgg, cgd and cdd. The tables must match within 1 %:

| device | cgg table / AC | cgd table / AC | cdd table / AC | fT table | current gain of one |
|---|---|---|---|---|---|
| sg13_lv_nmos | 8.941 / 8.941 fF | 0.660 / 0.660 fF | 1.010 / 1.011 fF | 2.116 GHz | 2.296 GHz |
| sg13_lv_pmos | 8.810 / 8.810 fF | 0.495 / 0.495 fF | 0.824 / 0.824 fF | 0.467 GHz | 0.501 GHz |

fT is held within 10 % to the frequency where the drain's AC current over the gate's falls to one with the drain held. The table's gm / (2 pi cgg) reads 7 % to 8 % lower, because it leaves out the drain's own capacitive current, which keeps the current gain above one a little longer. With PSP's cdg and the gate to drain overlap from an op run, gm / (2 pi sqrt(cgg^2 - cdg^2)) gives 2.296 and 0.501 GHz, and the test holds the measured crossing to it within 0.5 %.

The first stage's devices are looked up at their drawn finger widths and at the operating point that `sizing/stage1_hand.py` finds at tt and 27 C (V1 = 0.231 V): M1 (20/2 um in 4 fingers of 5 um), M2 (2.72/10 um in 8 fingers of 0.34 um) and one M3 unit (0.62/10 um in 2 fingers of 0.31 um). id, gm, gmb and gds must match the hand run within 2 %, and the largest miss is gds of M2 at -0.68 %. The same lookups at 5 um fingers miss M2's id by +15 % and its gds by +43 %, which is why the table has a width axis.

28 fixed probe points lie off the grid on every axis, on both devices, at every corner and temperature, with forward and reverse bulk bias and widths between the nodes. Each quantity of the table above is compared with an `op` run of the same finger. 16 points are within 1 % on every quantity. Twelve are listed misses (xfail) with their figures in the test. Eight of them, from 1.01 % to 2.85 %, come from the L step near the short end, the width step between 0.3 and 0.5 um (gds/id -1.26 %), the VGS step near threshold and the VDS step at the knee of saturation; the worst is id/W at L = 0.16 um, between the two shortest lengths (-2.85 %, with fT -1.69 %). Four come from the coarser VDS steps above 0.5 V. Three of these met 1 % on the tables of commit 0a6ece5, whose VDS axis stepped 25 mV throughout, and now miss by 1.21 % to 2.09 % (gds/id, cgd/W, cdd/W). The fourth was placed at the knee of a 9 um nMOS finger at VDS = 0.525 V, where benchmarks/vds_steps.py shows the worst of the new axis, and misses cdd/W by +6.15 %, cgd/W by +5.87 % and gds/id by +4.26 %. A design at a length between 0.13 and 0.35 um, or with a device near the knee above VDS = 0.5 V, should take that into account or stay on the grid's nodes.

## Curves

`--plot` draws gm/id against id/W, fT against gm/id, gmb/gm against VBS and id/W against the finger width at typ, 27 C and VDS = 0.6 V, for L from 0.13 to 10 um, as PNG files beside the table. The first three are for fingers of 1 um, the gmb/gm curves at the VGS that gives gm/id = 15 /V with VBS = 0. The width panel is at VGS = 0.35 V and VBS = 0 and is divided by the current of a 5 um finger. Each figure names the command, the corner and the commit that made it.

![sg13_lv_nmos](lut_sg13_lv_nmos.png)

![sg13_lv_pmos](lut_sg13_lv_pmos.png)

Both figures were drawn by analogsizer.lutplot.curves, which `--plot` calls, from the tables that `make lut` wrote, at commit 24b6cbc; the caption of each names the command and the commit.
