# analogsizer

analogsizer sizes analog blocks for the IHP SG13G2 1.2 V CMOS devices (sg13_lv_nmos and sg13_lv_pmos) by the gm/ID method, and carries each block through its views to sign-off. It is proved on one real block, the pseudo-differential bulk-driven OTA of the reference chapter (Pseudo-Differential Bulk-Driven OTA with Enhanced DC-gain, sections 4.2.1 to 4.2.5), mirrored for a p-substrate process so that the input pair is a bulk-driven pMOS pair. A brown-out detector follows in the next release.

The first stage of the OTA, ota_bulk_stage1, is drawn now. Its schematic is in xschem with the kit's symbols, its layout is written in klayout.db Python on our own device primitives, and both are held to the specification with `signoff run`, where the stage1 bench measures its margin and hysteresis after extraction. The whole OTA, ota_bulk, is an xschem schematic over that stage, sized by `analogsizer size` (doc/ota_bulk.md), and until its layout is drawn `signoff run` holds its schematic to every row of the specification that a bench measures, offset over 40 mismatch samples included, and to our own rows for M10's share, the bias loop, power-up and the isolated wells' capacitance, at every corner. The gm/ID lookup tables of both devices, on which the sizer stands, are built by `analogsizer lut`, and one lookup gives every quantity of a device over a population of candidates at all 15 corners, with a mask of the points off the table, and solves a node such as the first stage's V1 (doc/lut.md). `analogsizer size` reads a block description of design equations, sizes or evaluates a block at every corner from those tables and checks its predictions against ngspice, on the first stage and on the whole OTA, whose benches it reads from the last sign-off run (doc/size.md). blocks/ota_bulk.sizes.yaml is the output of `analogsizer size blocks/ota_bulk.yaml`, and the tests fail when a fresh run of that command on the tables just built writes anything else. The whole OTA's layout is still to come, and signoff/pending lists every row, cell and check that is not met or not built yet.

## Set-up and the two commands

The machine needs the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2 0.3.0), ngspice 45 with the kit's OSDI models, KLayout 0.30, xschem, Magic and netgen, Python 3.11 with pip, and the sign-off command `signoff`, which the project needs and does not ship. The Python packages (NumPy, SciPy, xarray with h5netcdf, asteval, Matplotlib, tqdm, PyYAML, klayout) come from PyPI through pyproject.toml. On a fresh machine these two commands do all the set-up:

| command | what it does |
|---|---|
| `make signoff` | installs the package, builds every GDS, netlist and lookup table from source and runs `signoff run` on the primitives and on the OTA |
| `make test` | installs the package with its test extra, builds the views and the lookup tables and runs the tests with pytest |
| `make prediction` | after `signoff run signoff/ota_bulk.toml`, puts every prediction of blocks/ota_bulk.yaml for the committed sizes beside ngspice and signoff's figures, and fails on a miss that signoff/pending does not list |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which is not a sign-off. `make signoff` and `signoff run` exit 0 on SIGNOFF OPEN as well as on SIGNOFF PASS, so the exit status can't tell them apart and only the last line says whether a block is signed off.

Other targets: `make views` builds build/gds/ and build/netlist/ (xschem's netlists of ota_bulk_stage1 and of ota_bulk, which every bench and sizing run instantiates), `make lut` builds the lookup tables build/lut/sg13_lv_nmos.nc and build/lut/sg13_lv_pmos.nc (seven to ten minutes on two cores, as the machine's load varies, and about 740 MB each; .ci/run prints its time), `make lvs-klayout` runs the kit's KLayout LVS on the first stage (kept apart from the GDS build), and `make clean` removes build/.

`make check-layout` runs our own layout check on every GDS in build/gds/ and builds nothing. Every device of a matched pair must have a dummy at both ends, the A and B centroids of a pair must lie within 10 nm, and each group of devices must have a closed guard ring of its own.

## The analogsizer command

`pip install -e .` (which both make targets run) puts the command `analogsizer` on the PATH, and `python3 -m analogsizer` runs the same. `analogsizer SUBCOMMAND --help` gives the arguments of each subcommand.

| subcommand | what it does |
|---|---|
| `analogsizer schematic SOURCE --sizes SIZES --out OUT` | writes the w, l and ng of a sizes file into the MOS instances, and w and l into the MIM capacitors, of an xschem schematic; each sizes entry names the cell (schematic) that draws it, and an entry with fewer units than the schematic draws (M3A1 to M3A4) leaves the rest out of the written schematic and says so |
| `analogsizer netlist SOURCE --out OUT [--lvs]` | runs xschem in the schematic's folder and writes its netlist, a subcircuit named after the file |
| `analogsizer check-layout GDS ...` | our own layout check of every top cell (see above) |
| `analogsizer lut --device DEVICE [--corners, --temps, --lengths, --widths, --vgs, --vds, --vbs, --jobs, --plot]` | sweeps single fingers of one device at every corner and temperature into a gm/ID table (doc/lut.md) |
| `analogsizer size DESCRIPTION [--evaluate SIZES] [--check]` | sizes a block from its description at tt and 27 C, or takes the geometry of a sizes file, evaluates it at every corner of its limits file from the lookup tables, and writes the sizes file that the description names and the report build/size/BLOCK.md; `--check` puts each prediction beside ngspice on xschem's netlist (doc/size.md) |

Every subcommand exits 2 on bad input, naming the file and line, and then writes nothing. A failed ngspice or xschem run exits 1 and leaves an earlier output as it was, and so does a layout that fails its check.

The hand sizing runs under sizing/ are scripts, not subcommands. `python3 sizing/stage1_hand.py` runs the first stage at the 15 corners on build/netlist/ota_bulk_stage1.spice, which `make netlists` writes, and with `--sizes FILE` it writes and netlists the schematic for that file under its build folder first (doc/ota_bulk_stage1.md). `python3 sizing/ota_bulk_hand.py` does the same for the whole block on build/netlist/ota_bulk.spice with the loop, cmloop and op benches, and `python3 sizing/ota_bulk_bias_loop.py` gives the bias loop's phase margin with the biasloop bench (doc/ota_bulk.md). The hand run also prints the sigma of the input offset from the plan's Pelgrom sum. Both exit 2 on bad input and 1 on a failed run.

## Layout of the repository

| folder | holds |
|---|---|
| analogsizer/ | the Python package: sizes file reader, schematic writer, xschem netlisting, layout primitives, layout check, lookup tables, and the sizer with its block descriptions and prediction check |
| blocks/ | sizes files of the blocks, the single source of every device and MIM capacitor size of a block, and the block descriptions that `analogsizer size` reads (blocks/ota_bulk_stage1.yaml, blocks/ota_bulk.yaml) |
| xschem/ | schematics and symbols of ota_bulk_stage1 and ota_bulk, the scripts that type them out, and the project's xschemrc |
| layout/ | layout generators of the blocks and of the primitive twins |
| cells/ | the twin schematics of the device primitives (SPICE), which signoff's LVS holds the twin layouts to |
| benches/ | ngspice testbenches that signoff runs on the extracted cells, or on the schematic of a cell with no layout yet |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sizing/ | the ngspice runs that chose the earlier hand sizes, with their attempts, and that now stand as second simulations beside the sizer |
| doc/ | design notes, the lookup tables' note and figures, benchmarks and the table of the design review |
| benchmarks/ | speed measurements that are run by hand, not in CI |
| tests/ | pytest tests, with our own inputs in tests/cases and planted faults in tests/faults |
| .ci/ | the CI script .ci/run, which installs what is missing, runs `make lut` (and prints its time), `make test`, the kit's LVS, our layout check, both sign-off runs and `make prediction`, and prints signoff/pending |

ngspice runs need PDK=ihp-sg13g2 (the Makefile sets it) and `set num_threads=1` in their .spiceinit, because ngspice here ignores OMP_NUM_THREADS and runs side by side stall without it.

The primitive twins are not sized from blocks/. Their sizes are written twice, as the TWINS list of layout/primitives.py for the layouts and as the device lines of cells/primitives/*.spice for the schematics, and signoff's LVS of each twin pair compares the two.
