# gm/ID lookup tables

The sizer reads the kit's LV devices from two tables, build/lut/sg13_lv_nmos.nc and build/lut/sg13_lv_pmos.nc, which `analogsizer lut` sweeps in batch ngspice. `make lut` builds both at the five model corners and three temperatures that the sizer needs:

    analogsizer lut --device sg13_lv_nmos --corners typ,ss,ff,sf,fs --temps -40,27,125
    analogsizer lut --device sg13_lv_pmos --corners typ,ss,ff,sf,fs --temps -40,27,125

`typ` is the kit's mos_tt section, and ss, ff, sf and fs are mos_ss to mos_fs of cornerMOSlv.lib. Temperatures must lie within -40 to 125 C.

## Decks

Each device, corner, temperature and length is one deck in its own folder under build/lut/runs, for example build/lut/runs/sg13_lv_nmos_ss_m40C_l0.5. The deck holds one single-finger transistor for each finger width of the grid (XM0 to XM4), all with their source on ground and on the same gate, drain and bulk nodes. Because ideal sources fix every node, the instances do not disturb each other, and a deck of one width gives the same values bit for bit. The deck loads one `.lib cornerMOSlv.lib mos_CORNER` line and runs a `dc` sweep of VGS inside VDS once for every bulk voltage (`foreach` with `alter`). For every instance it saves ids, gm, gmb, gds, the capacitances cgg, cgsol, cgdol, lp_cgbov, cgd, cdd and cjd and the source junction's conductance gjs of the PSP instance, such as `@n.xm0.nsg13_lv_nmos[gm]`, into a binary raw file. The pMOS deck drives its nodes with the opposite sign, so its table is referred to the source with positive magnitudes, and a positive vbs is forward bias on both devices.

Every folder gets the kit's .spiceinit with `set num_threads=1` added, and ngspice runs with PDK=ihp-sg13g2. The decks are spread over the cores that the process may use by a process pool (`--jobs` sets the count). The function that runs one deck takes only its device, corner, temperature, length, grid and folder and returns arrays, so another executor with the concurrent.futures interface can take the pool's place.

A deck fails the whole command when ngspice exits with an error or prints one, when a vector is missing, when a sweep holds fewer points or other gate or drain voltages than the grid, or when any value is NaN or infinite. The raw file is deleted once it is read, and the deck and ngspice.log stay in the folder.

## Grid and storage

| axis | values | unit |
|---|---|---|
| corner | typ, ss, ff, sf, fs | |
| temp | -40, 27, 125 | C |
| l | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10 | um |
| w | 0.15, 0.3, 0.5, 1, 2, 5, the width of one finger | um |
| vgs | 0 to 1.2 in 25 mV steps (49) | V |
| vds | 25 mV to 0.5 V in 25 mV steps, to 0.8 V in 50 mV steps and to 1.2 V in 100 mV steps (30) | V |
| vbs | -0.6 to +0.6 in 100 mV steps (13), positive is forward bias | V |

The finger width is an axis because the kit's devices do not scale with width. At VGS = 0.35 V, VDS = 0.6 V and VBS = 0 (typ, 27 C) the nMOS table gives a 1 um finger 18 % less current per um than a 5 um finger at L = 10 um and 48 % less at L = 0.13 um, and the width panel of the figures below shows it at each length. The axis starts at the kit's least finger width, 0.15 um, at which the bias generator's MT3 is drawn. Devices of several fingers of one width scale exactly in id, gm, gmb, gds and the intrinsic capacitances, so the table holds single fingers. VDS starts at 25 mV because ids is exactly zero at VDS = 0, where every ratio to it is undefined. The forward range of VBS reaches M3's bulk, which sits on V1.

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
| gjs | S/um | the source junction's conductance as PSP reports it, negative for the pMOS; under forward bulk bias it is mostly the junction's gate edge, which scales with W |

cgd and cdd are kept apart from the overlap and junction because shared drains change the latter with the finger count, while the intrinsic parts scale with W. PSP's cgg alone leaves out the overlaps, which are most of the gate's capacitance at short lengths. The attributes of each variable say what it holds, and those of the file name the device, the corner sections and the command that wrote it. The file is written under a temporary name beside its place and renamed when whole, so a failed run leaves the earlier table, or none. Each table holds 20,638,800 points of each quantity and takes 826 MB.

`--lengths`, `--widths`, `--vgs`, `--vds` and `--vbs` give another grid (`--vds` takes several START:STOP:STEP sweeps separated by commas), which the tests use to stay short, and `--out` and `--runs` move the files.

## Lookups

`analogsizer.lut.Table(path)` opens a table. It reads the file one corner and temperature at a time and keeps a single array in single precision, with one row of ten columns for each node, corner and temperature, and a mask of the nodes where a quantity is undefined. The columns are log(id), gm/id, gmb/id, log(gds/id), log(cgg), the logarithms of cgd + cgdol and cdd + cgdol + cjd of a single finger, log(cgdol), log(cjd) and the logarithm of the magnitude of gjs above 1e-30 S/um. The junction's conductance spans many decades between reverse and forward bias and may read zero, so its floor never masks a node. id, gds/id and the capacitances are positive and are interpolated as logarithms, which follows the exponential current of weak inversion and the power laws in L and W. gm/id and gmb/id turn slightly negative at a few nodes, where gm or gmb does, and are interpolated as they are.

`lookup(l, w, vgs, vds, vbs)` takes l and the finger width w in um and vgs, vds and vbs in V. It finds the cell of each point and the weights of its 32 corners once, linear on the axes log(l), log(w), vgs, vds and vbs, and returns every quantity of the device from them:

| attribute | holds | unit |
|---|---|---|
| `id`, `gm`, `gmb`, `gds` | per um of finger width | A/um, S/um |
| `gm_id`, `gmb_id`, `gds_id` | ratios to id | 1/V |
| `cgg` | the gate's whole capacitance, overlaps included | F/um |
| `cgd`, `cdd` | intrinsic, which scale with the finger count | F/um |
| `cgdol`, `cjd` | the gate to drain overlap and the drain junction of a single finger, which do not | F/um |
| `cgd_finger`, `cdd_finger` | cgd + cgdol and cdd + cgdol + cjd of a single finger | F/um |
| `gjs` | the source junction's conductance, positive for both devices | S/um |
| `ft` | gm / (2 pi cgg), with the whole cgg | Hz |
| `inside`, `reason` | the mask, and why an element is masked | |

The arguments broadcast against each other. By default every point is looked up at each corner and temperature of the table, so the result has the shape of the arguments followed by (corner, temp), and one call evaluates a device at all 15 points. With `per_corner=True` the arguments' last two axes are the table's corners and temperatures, and each element is looked up at its own, which is what a node voltage solved at each corner needs. A population of 225 candidates is then passed as arrays of shape (225, 5, 3).

A lookup never raises for a point off the table. An element whose argument lies off an axis, or is NaN or infinite, is masked with that axis as its reason (1 to 5 for l, w, vgs, vds and vbs), and one that gives any weight to an undefined node is masked as `UNDEFINED`. A node is undefined where id, gds/id or a capacitance is not positive, or where any stored value is NaN. Both full tables have such nodes, all in deep forward bulk bias (VBS = +0.5 and +0.6 V) at VGS of 150 mV or less, where id is zero. The nMOS table has 2,140 of them, at L = 0.13 um with fingers of 0.15 to 0.5 um at 27 and 125 C, and the pMOS table 1,231, with fingers of 0.15 um at L = 0.13 to 0.25 um. Every quantity of a masked element is NaN, and the other elements are exactly what they would be without it. Undefined nodes are stored as zero, because a NaN would spoil the exact lookups beside them even with a weight of 0.

`require(what, name)` returns the lookup or raises the error of its first masked element, which names the device (as `M3A (sg13_lv_nmos)` when a name is given), the axis and its value, or the node, and the corner. A report of a sized design wants this. The single-point methods of earlier callers stay as thin wrappers that raise, and give the same values:

| method | returns | unit |
|---|---|---|
| `id_w(l, w, vgs, vds, vbs)` | id / W | A/um |
| `gm_id(...)`, `gmb_id(...)`, `gds_id(...)` | gm / id, gmb / id, gds / id | 1/V |
| `cgg_w(...)`, `cgd_w(...)`, `cdd_w(...)` | cgg / W, cgd_finger / W and cdd_finger / W | F/um |
| `drain_parts(...)` | cgd, cdd, cgdol and cjd / W apart, for a drawn finger count | F/um |
| `ft(...)` | gm / (2 pi cgg) | Hz |
| `vgs_for(quantity, target, l, w, vds, vbs)` | the VGS at which id_w or gm_id equals target | V |

`vgs_at(quantity, target, l, w, vds, vbs)` is the inverse along VGS under the same rules, with `per_corner` as above. It looks the device up at every VGS node of the table in one call and returns the VGS and a mask. Along VGS the lookup is piecewise linear in log(id) and in gm/id, so the inverse is exact within each 25 mV step. Where a target is met twice along VGS, the higher VGS is taken, which is the usual branch of gm/id. An element with no VGS that meets its target is masked as `NO_ZERO`, and an undefined node only takes out the steps beside it. Finger widths are not snapped to the axis: a finger of 0.34 um is looked up between the 0.3 and 0.5 um nodes.

## Solving a node

`lut.solve(function, low, high)` finds the zero of a node's residual in [low, high] for every element of an array at once. The function returns the residual, its slope and a reason for each element, and the slope comes from the gm, gmb and gds that the same lookup gave. A Newton step is taken where it stays inside the bracket and shrinks it fast enough, and a bisection otherwise, until the step is under 0.1 uV. An element without a sign change between its ends is masked as `NO_ZERO`, one whose lookup is masked at any step keeps that reason, one with a NaN residual is masked as `UNDEFINED`, and one that has not settled after 60 steps is masked as `UNSETTLED`. A failing element takes only itself out.

`analogsizer size` solves the nodes of a block description this way (doc/size.md). For the first stage, blocks/ota_bulk_stage1.yaml solves VBP from the stage1 bench's diode replica of M1 at its side current, and V1 from I1 = I2(V1) + I3(V1), with M2's gate, drain and bulk and M3's drain, bulk and (with the split at zero) gate all on V1. The bracket of V1 runs from 25 mV to 0.6 V, the ends of the VDS and VBS axes, and the slope is -gds1 - (gm2 + gmb2 + gds2) - (gm3 + gmb3 + gds3) from the same lookups. For the built stage at the 15 corners, V1 lies within 0.39 mV of the stage1 bench on the schematic (tests/test_lut_population.py, which runs `signoff sim signoff/ota_bulk.toml stage1 --schematic --samples 0`). The time for a population of 225 candidates is in doc/benchmarks.md.

## Accuracy

tests/test_lut_accuracy.py holds the full tables to second simulations. It runs after `make lut`, which `make test` builds first.

The capacitances are held to AC currents. One finger of 1/1 um at VGS = VDS = 0.6 V and VBS = +0.2 V (typ, 27 C) is driven at 1 MHz on its gate and then on its drain, and the imaginary parts of the gate and drain currents give cgg, cgd and cdd. The tables must match within 1 %:

| device | cgg table / AC | cgd table / AC | cdd table / AC | fT table | current gain of one |
|---|---|---|---|---|---|
| sg13_lv_nmos | 8.941 / 8.941 fF | 0.660 / 0.660 fF | 1.010 / 1.011 fF | 2.116 GHz | 2.296 GHz |
| sg13_lv_pmos | 8.810 / 8.810 fF | 0.495 / 0.495 fF | 0.824 / 0.824 fF | 0.467 GHz | 0.501 GHz |

fT is held within 10 % to the frequency where the drain's AC current over the gate's falls to one with the drain held. The table's gm / (2 pi cgg) reads 7 % to 8 % lower, because it leaves out the drain's own capacitive current, which keeps the current gain above one a little longer. With PSP's cdg and the gate to drain overlap from an op run, gm / (2 pi sqrt(cgg^2 - cdg^2)) gives 2.296 and 0.501 GHz, and the test holds the measured crossing to it within 0.5 %.

The first stage's devices are looked up at the drawn finger widths of the committed sizes and at the operating point that `sizing/stage1_hand.py` finds at tt and 27 C (V1 = 0.238 V): M1 (19.28/2 um in 4 fingers of 4.82 um), M2 (2.64/10 um in 4 fingers of 0.66 um) and one M3 unit (0.6/10 um in one finger). id, gm, gmb and gds must match the hand run within 2 %, and the largest miss is gds of M2 and of M3 at -0.66 % (commit e7d01cc). The same lookups at 5 um fingers miss M2's id by +26 % and its gds by +31 %, which is why the table has a width axis. On the hand-sized stage (M2 in 8 fingers of 0.34 um) they missed by +15 % and +43 %.

A finger of the kit's least width, 0.15 um, falls on the lowest w node, so its lookup interpolates on the other axes alone. Five such fingers are held to `op` runs of the same finger, and id, gm, gmb and gds must match within 2 %. The first two are the bias generator's MT3 (0.15/10 um) at the operating point that `sizing/ota_bulk_hand.py` finds at tt_27 and ss_125, with VBS moved from 0 to -0.05 V to lie between the nodes:

| device | corner | L (um) | VGS, VDS, VBS (V) | id | gm | gmb | gds |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos (MT3) | typ, 27 C | 10 | 0.544, 0.927, -0.05 | -0.07 % | 0.00 % | +0.03 % | +0.05 % |
| sg13_lv_nmos (MT3) | ss, 125 C | 10 | 0.649, 0.971, -0.05 | 0.00 % | +0.01 % | +0.04 % | +0.11 % |
| sg13_lv_nmos | typ, 27 C | 7 | 0.4625, 0.2875, +0.05 | -0.43 % | -0.39 % | -0.30 % | +4.51 % |
| sg13_lv_pmos | typ, 27 C | 1.2 | 0.5625, 0.4375, -0.15 | -0.68 % | -0.27 % | -0.21 % | -0.21 % |
| sg13_lv_pmos | sf, 125 C | 3.5 | 0.4375, 0.6625, +0.25 | -0.22 % | -0.05 % | +0.11 % | +0.08 % |

The 7 um nMOS finger is a listed miss. It sits at the knee, just above its VDSsat of 0.266 V, and its gds misses from the VDS step (gds/id +2.52 % with the other axes on nodes), the VGS step (+0.98 %) and the L step (+0.88 %).

36 fixed probe points lie off the grid on every axis, on both devices, at every corner and temperature, with forward and reverse bulk bias and widths between the nodes. Each quantity of the table above is compared with an `op` run of the same finger. 18 points are within 1 % on every quantity, and 18 are listed misses (xfail) with their figures in the test. Of the first 28, eight miss by 1.01 % to 2.85 % from the L step near the short end, the width step between 0.3 and 0.5 um (gds/id -1.26 %), the VGS step near threshold and the VDS step at the knee of saturation; the worst is id/W at L = 0.16 um, between the two shortest lengths (-2.85 %, with fT -1.69 %). Four come from the coarser VDS steps above 0.5 V. Three of these met 1 % on the tables of commit 0a6ece5, whose VDS axis stepped 25 mV throughout, and now miss by 1.21 % to 2.09 % (gds/id, cgd/W, cdd/W). The fourth was placed at the knee of a 9 um nMOS finger at VDS = 0.525 V, where benchmarks/vds_steps.py shows the worst of the new axis, and misses cdd/W by +6.15 %, cgd/W by +5.87 % and gds/id by +4.26 %.

The last eight probes have fingers between 0.15 and 0.3 um, and six of them miss. In five, the miss comes mainly from the width step. The nMOS misses id/W by +1.54 % and +2.79 % at L = 0.6 and 0.3 um, and the pMOS misses id/W by -2.16 % to -4.67 % and gds/id by up to -4.82 % at L = 1.2 to 7 um. With the other axes on nodes, the width step alone gives up to +5.85 % (id/W of a 0.22/0.3 um nMOS finger) and -5.03 % (gds/id of a 0.18/4 um pMOS finger). Near 0.15 um, id/W and gds/id change fastest with width, along a curve that a straight line in log(w) can't follow. For example, an nMOS finger at L = 0.3 um (typ, 27 C, VGS = 0.8 V, VDS = 0.15 V, VBS = -0.2 V) loses 17 % of its current per um from 0.15 to 0.3 um, and two thirds of that by 0.2 um. A pMOS finger at L = 7 um (ss, 27 C, VGS = 0.4125 V, VDS = 0.3875 V, VBS = +0.05 V) gains 52 %, more than half of it by 0.2 um. The sixth miss is at the knee of an 8 um nMOS finger (ff, -40 C, VDS = 0.2125 V, VDSsat 0.199 V) and reaches gds/id +12.14 %, cdd/W +10.48 % and cgd/W +8.39 %, from the VDS step (gds/id +5.25 % alone), the width step (+3.39 %) and the VGS step (+1.82 %).

A design at a length between 0.13 and 0.35 um, with fingers between 0.15 and 0.3 um, or with a long device near the knee should take that into account or stay on the grid's nodes. Fingers of 0.15 and 0.3 um lie on nodes.

## Curves

`--plot` draws gm/id against id/W, fT against gm/id, gmb/gm against VBS and id/W against the finger width at typ, 27 C and VDS = 0.6 V, for L from 0.13 to 10 um, as PNG files beside the table. The first three are for fingers of 1 um, the gmb/gm curves at the VGS that gives gm/id = 15 /V with VBS = 0. The width panel is at VGS = 0.35 V and VBS = 0 and is divided by the current of a 5 um finger. Each figure names the command, the corner and the commit that made it.

![sg13_lv_nmos](lut_sg13_lv_nmos.png)

![sg13_lv_pmos](lut_sg13_lv_pmos.png)

Both figures were drawn by analogsizer.lutplot.curves, which `--plot` calls, from the tables that `make lut` wrote, at commit a6ad9df, whose width axis starts at 0.15 um; the caption of each names the command and the commit.
