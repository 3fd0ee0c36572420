# gm/ID lookup tables

The sizer reads the kit's LV devices from two tables, build/lut/sg13_lv_nmos.nc and build/lut/sg13_lv_pmos.nc, which `analogsizer lut` sweeps in batch ngspice. `make lut` builds both at the five model corners and three temperatures that the sizer needs:

    analogsizer lut --device sg13_lv_nmos --corners typ,ss,ff,sf,fs --temps -40,27,125
    analogsizer lut --device sg13_lv_pmos --corners typ,ss,ff,sf,fs --temps -40,27,125

`typ` is the kit's mos_tt section, and ss, ff, sf and fs are mos_ss to mos_fs of cornerMOSlv.lib. Temperatures must lie within -40 to 125 C.

## Decks

Each device, corner, temperature and length is one deck in its own folder under build/lut/runs, for example build/lut/runs/sg13_lv_nmos_ss_m40C_l0.5. The deck holds one transistor of 5 um in one finger with its source on ground, loads one `.lib cornerMOSlv.lib mos_CORNER` line, and runs a `dc` sweep of VGS inside VDS once for every bulk voltage (`foreach` with `alter`). It saves ids, gm, gmb, gds and cgg of the PSP instance, such as `@n.xm1.nsg13_lv_nmos[gm]`, into a binary raw file. The pMOS deck drives its nodes with the opposite sign, so its table is referred to the source with positive magnitudes, and a positive vbs is forward bias on both devices.

Every folder gets the kit's .spiceinit with `set num_threads=1` added, and ngspice runs with PDK=ihp-sg13g2. The decks are spread over the cores that the process may use by a process pool (`--jobs` sets the count). The function that runs one deck takes only its device, corner, temperature, length, grid and folder and returns arrays, so another executor with the concurrent.futures interface can take the pool's place.

A deck fails the whole command when ngspice exits with an error or prints one, when a vector is missing, when a sweep holds fewer points or other gate or drain voltages than the grid, or when any value is NaN or infinite. The raw file is deleted once it is read, and the deck and ngspice.log stay in the folder.

## Grid and storage

| axis | values | unit |
|---|---|---|
| corner | typ, ss, ff, sf, fs | |
| temp | -40, 27, 125 | C |
| l | 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 5, 10 | um |
| vgs | 0 to 1.2 in 25 mV steps (49) | V |
| vds | 25 mV to 1.2 V in 25 mV steps (48) | V |
| vbs | -0.6 to +0.6 in 50 mV steps (25), positive is forward bias | V |

VDS starts at 25 mV because ids is exactly zero at VDS = 0, where every ratio to it is undefined. The forward range of VBS reaches M3's bulk, which sits on V1.

The table is an xarray Dataset written as netCDF (HDF5, through h5netcdf). It stores id, gm, gmb, gds and cgg per um of width (A/um, S/um and F/um) on the axes corner, temp, l, vgs, vds and vbs, and no ratios. Its attributes name the device, the width, the corner sections and the command that wrote it. The file is written under a temporary name beside its place and renamed when whole, so a failed run leaves the earlier table, or none. Each table holds 10,584,000 points of each quantity and takes 423 MB.

`--lengths`, `--vgs`, `--vds` and `--vbs` give another grid, which the tests use to stay short, and `--out` and `--runs` move the files.

## Lookups

`analogsizer.lut.Table(path)` opens a table. Every lookup takes l in um and vgs, vds and vbs in V, broadcasts them against each other, and returns an array whose last two axes are the table's corners and temperatures, so one call evaluates a device at all 15 points.

| method | returns | unit |
|---|---|---|
| `id_w(l, vgs, vds, vbs)` | id / W | A/um |
| `gm_id(...)`, `gmb_id(...)`, `gds_id(...)` | gm / id, gmb / id, gds / id | 1/V |
| `cgg_w(...)` | cgg / W | F/um |
| `ft(...)` | gm / (2 pi cgg) | Hz |
| `vgs_for(quantity, target, l, vds, vbs)` | the VGS at which id_w or gm_id equals target | V |

Interpolation is linear on the axes log(l), vgs, vds and vbs. id and cgg are interpolated as logarithms, which follows the exponential current of weak inversion, and the ratios are formed on the grid and interpolated as they are. Along VGS the lookup is therefore piecewise linear in log(id) and in gm/id, and `vgs_for` inverts it exactly within each 25 mV step. Where a target is met twice along VGS, the higher VGS is taken, which is the usual branch of gm/id.

A lookup off the grid raises `OutsideTable`, whose `axis` names the axis (l, vgs, vds or vbs) and whose message gives the table's range. The sizer will take it as an infeasible candidate. A lookup that gives any weight to a node where id (or cgg) is not positive is an error that names the point, the corner and the temperature, and it never returns a number. Both tables built here have id above zero at every node.

Opening a full table took 2.9 s and 1.8 GB of memory here, because the ratios are formed for the whole grid.

## Accuracy

tests/test_lut.py compares every quantity with an `op` run of the same device in its own deck, at typ and ff and at 27 C and 125 C, within 1 %. On grid nodes (nMOS at 0.5 V forward bias, pMOS at 0.25 V) the two agree to the solver's tolerance. Between nodes on all four axes (L = 0.8 um, VGS = 0.4125 V, VDS = 0.6125 V, VBS = 0.275 V) the full nMOS table gives these errors against the op run:

| corner | id/W | gm/id | gmb/id | gds/id | cgg/W | fT |
|---|---|---|---|---|---|---|
| typ, 27 C | -0.49 % | +0.26 % | +0.29 % | +0.37 % | -0.17 % | -0.06 % |
| ss, -40 C | -1.02 % | +0.55 % | +0.55 % | +0.55 % | -0.37 % | -0.10 % |
| ff, 125 C | -0.23 % | +0.13 % | +0.20 % | +0.27 % | -0.11 % | 0.00 % |

Between the two shortest lengths the tables are less exact. At L = 0.16 um, VGS = 0.7125 V, VDS = 0.1125 V and VBS = -0.175 V the nMOS table misses id/W by -2.9 %, cgg/W by -2.7 % and gds/id by +2.1 % at typ and 27 C, and most of that comes from the L axis alone. The test of that point is kept as a listed miss (xfail). A design at a length between 0.13 and 0.18 um should take that into account or stay on the grid's lengths.

## Curves

`--plot` draws gm/id against id/W, fT against gm/id and gmb/gm against VBS at typ, 27 C and VDS = 0.6 V, for L from 0.13 to 10 um, as PNG files beside the table. The gmb/gm curves are at the VGS that gives gm/id = 15 /V with VBS = 0. Each figure names the command, the corner and the commit that made it.

![sg13_lv_nmos](lut_sg13_lv_nmos.png)

![sg13_lv_pmos](lut_sg13_lv_pmos.png)

Both figures are build/lut/DEVICE_curves.png from the two commands above with `--plot` added.
