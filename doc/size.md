# Sizing from a block description

`analogsizer size` sizes a block from a description of its design equations, the way we would size it by hand with gm/ID charts, but at every corner of the specification at once. The widths are set at tt and 27 C from each device's current and gm/ID. Every other corner is then solved at that fixed geometry: the tool finds each node voltage from its current balance, and only then looks up gm, gmb and gds there. So the cold corners show their loss of first-stage margin instead of repeating the typical gm/ID (design review R1). The description holds equations, not a netlist. The circuit itself stays in its xschem schematic, and `--check` holds the predictions to ngspice on xschem's netlist.

    analogsizer size blocks/ota_bulk_stage1.yaml                                  # sizes from the start values
    analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml          # as drawn
    analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml --check  # and ngspice

Paths in a description are relative to the project's root, where the command is run.

## The description

A description is a YAML file. blocks/ota_bulk_stage1.yaml describes the first stage of the OTA (doc/ota_bulk_stage1.md), and it is the example below.

| section | holds |
|---|---|
| `block` | the block's name, which names the report build/size/BLOCK.md |
| `limits` | the limits file, from which the corners (process, temperature, VDD) and every row's limit are read; no limit is typed into a description |
| `sizes` | the sizes file that plain `size` writes |
| `tables` | the folder of the lookup tables (build/lut if left out) |
| `variables` | each sizing variable with its least, start and greatest value; the start values are the design as it stands |
| `devices` | each device or matched pair, with its model, cell, length, terminal voltages and either a current and gm/ID, a copy of another device, or a width |
| `nodes` | the node voltages that each corner must solve, in order, each as a residual whose zero is the operating point, with its bracket |
| `figures` | named expressions evaluated at every corner after the nodes |
| `constraints` | rows of the limits file, each with the figure that predicts it and a guard |
| `check` | what `--check` compares with which bench figure, and how closely |

### Expressions

Every value in the description may be a number or an expression. Expressions are evaluated with asteval in a namespace that holds the variables, `vdd` of the corner, the node voltages and figures already computed, the device names, the lookups below and plain math (`sqrt`, `exp`, `log`, `log10`, `abs`, `hypot`, `atan`, `atan2`, `degrees`, `minimum`, `maximum` and `pi`). Nothing else can be reached from an expression, so `open` or `__import__` is an undefined name. Node voltages and figures are arrays over the corners, and variables are plain numbers.

| lookup | gives, for one side of the device at its own terminal voltages |
|---|---|
| `id(M)`, `gm(M)`, `gmb(M)`, `gds(M)` | A and S of the whole side (units times fingers) |
| `cgg(M)` | F, the whole gate capacitance |
| `cgd(M)`, `cdd(M)` | F, intrinsic plus the overlap and junction of single fingers, which is an upper bound where fingers share drains |
| `ft(M)` | Hz, gm / (2 pi cgg) |
| `vgs(M, i)` | V, the gate voltage at which the side carries current i at its own VDS and VBS |
| `w(M)`, `l(M)`, `fingers(M)` | the drawn width of one instance over all its fingers, its length in um, and its finger count |
| `area(M)` | um2, the gate area of one side |
| `sigma_vt(M)` | V, the threshold sigma of one side from the kit's Pelgrom coefficient (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, the delvto_mm of the kit's mismatch library) |

A terminal voltage can be given by keyword in place of the device's own: `id(M1, vds=vdd - vbp)` is M1 with its drain on its gate, which is how the stage describes the bench's diode replica of M1.

### Devices

```yaml
  M2:
    instances: [M2A, M2B]
    model: sg13_lv_nmos
    cell: ota_bulk_stage1
    l: l2
    current: i1 / (1 + r3)
    gmid: gmid2
    fingers: 8
    vgs: v1
    vds: v1
    vbs: v1
```

`instances` names the devices of a matched pair in the sizes file, and one entry sizes both. `vgs`, `vds` and `vbs` are the terminal voltages as expressions of the nodes, as magnitudes from the source for a pMOS (as in the tables), and a positive `vbs` is forward bias. M2's bulk sits on its drain, so all three are V1.

The width comes from one of three keys. With `current` and `gmid`, the tool finds the VGS that gives that gm/ID at the device's length, finger width, VDS and VBS at tt and 27 C, and the width that carries the current there. With `copy: M1`, the device takes M1's geometry. With `width`, the whole width of one side is an expression, such as M3's `width: r3 * w(M2)`. `units` draws a side as that many equal instances (M3 has four, so that a quarter of the pair is one unit).

The finger count follows from `fingers` (a fixed count), from `finger: M2` (the count that comes closest to M2's finger width, which must then lie within 10 % of it) or otherwise from the fewest fingers of at most 5 um. `even: true` rounds the count up to an even number, because the stage's layout draws its devices in halves. Finger widths are rounded to 10 nm and not snapped to the table's axis. Because the current per um depends on the finger width, the widths, the finger counts and the nodes are found together in a fixed-point loop, which settles in four steps for the stage.

### Nodes

```yaml
  v1:
    zero: id(M1) - id(M2) - id(M3)
    slope: -gds(M1) - gm(M2) - gmb(M2) - gds(M2) - gm(M3) - gmb(M3) - gds(M3)
    between: [0.025, 0.6]
```

Each node is solved at all corners in one vectorised call of `lut.solve` (doc/lut.md, Solving a node), in the order given. `slope` is the derivative of the residual, written from the gm, gmb and gds that the same lookups give, and it lets the solve take Newton steps. Without it the solve takes secant steps. A bracket must keep the terminal voltages that it sets inside the table's axes at both ends: the tool checks this before it evaluates anything, and refuses a bracket that reaches past them. A corner whose bracket holds no zero is an error that names the node and the corner.

### Figures and constraints

The stage's figures are alpha, G1, the margin m1 (defined as the stage1 bench defines margin_pct, 100 G1 over its positive part), the sigma of m1 from the load thresholds, A1 = gmb1 / G1 and the gate area. A constraint pairs a row of the limits file with a figure and a guard:

```yaml
constraints:
  - row: stage1_margin
    figure: m1 - 3 * sigma_m1
    guard: 1
```

The worst corner is the one with the least value for a row with a least limit and the greatest for a row with a greatest limit. The margin is how far that value lies inside the limit with its guard, so it is negative where the constraint does not hold. The guard allows for the prediction's own error; the limit stays the specification's.

## The report

Every mode writes build/size/BLOCK.md, and plain `size` also writes the sizes file that the description names, with the generator, the command line and the commit in its first line. The stage's sizes go to build/size/ota_bulk_stage1.sizes.yaml, and blocks/ota_bulk.sizes.yaml stays the single source of the block's sizes. The report holds one table of the devices at tt and 27 C (W, L, fingers, finger width, ID, gm/ID, gm, gmb, gds and fT), one table of the constraints (worst value, its corner, the limit, the guard and the margin) and one table of every node and figure at each corner. A failed run writes nothing and leaves the earlier files as they were. Bad input exits 2 with the file and line, and the corner where one corner fails.

## Proofs
### The check

`--check` puts the predictions beside ngspice, as the description's `check` section says. For the stage, the stage1 bench runs on xschem's netlist of the sizes at every corner (build/netlist/ota_bulk_stage1.spice for the committed sizes, otherwise a netlist written under build/size/check/), with its bias replica drawn as one side of M1 and its side current and common mode taken from i1 and vcm. V1 must lie within 1 mV of the bench's v1_v, G1 within 10 % of the bench's Gdm (which is G1 of one side) and m1 within 10 % of margin_pct. The same bench with its control block replaced by `op` gives each device's PSP operating point at tt and -40, 27 and 125 C, summed over the units of side A, and ID, gm, gmb and gds must lie within 10 %. A tolerance in % is a share of ngspice's figure. The comparisons go into the report as one more table, and the command exits 1 on a miss. A missing bench figure, a failed run or a NaN is an error and never a pass.

## Proofs

Each proof below is a test that CI runs. The figures are from runs on the working tree that became the commit adding `analogsizer size`, on the tables of `make lut`.

The built stage, `analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml --check` (tests/test_size_check.py): all 81 comparisons hold.

| comparison | tolerance | worst | corner |
|---|---|---|---|
| V1 against the stage1 bench | 1 mV | -0.38 mV | sf_125 |
| G1 against the bench's Gdm | 10 % | +5.87 % | ff_27 |
| m1 against margin_pct | 10 % | +5.54 % | ff_27 |
| ID of every device against its operating point | 10 % | -0.52 % (M3) | tt_125 |
| gm | 10 % | -0.42 % (M3) | tt_125 |
| gmb | 10 % | -0.41 % (M3) | tt_125 |
| gds | 10 % | +2.84 % (M2) | tt_125 |

The stage's predicted m1 - 3 sigma is 4.20 % at ff_m40, which keeps the stage1_margin row (2 %) with its guard of one point and 1.2 points to spare.

The sigma of m1 misses. It takes only the load thresholds, as sizing/stage1_mismatch.py does, and is 30.2 % above the sigma of the stage1 bench's 40 samples at tt_27 (1.124 against 0.864 points) and 32.7 % above at ff_m40 (1.434 against 1.080), where 25 % is allowed. Both are listed misses of tests/test_size_check.py, read from `signoff sim signoff/ota_bulk.toml stage1 --corner tt_27,ff_m40 --schematic --samples 40`, and the row analogsizer:size:sigma_m1 of signoff/pending holds them. The estimate errs on the safe side.

The latch of design review R1 (tests/test_size.py::test_latch_case_against_ngspice) is described in tests/cases/size/stage1_latch.yaml: M2 2/2 um with its bulk on VSS, M3 one unit of 1/2 um, 0.7 uA a side. Because M2's bulk stays on VSS when V1 moves, gmb2 drops out of its G1, and ngspice's G1 from the operating point equals the stage's own AC differential conductance to 1 %. `--evaluate` predicts the latch at the cold corners:

| corner | predicted G1 | ngspice G1 | difference |
|---|---|---|---|
| tt_27 | +0.845 uS | +0.861 uS | -1.9 % |
| tt_m40 | -0.741 uS | -0.747 uS | -0.8 % |
| ss_m40 | -1.286 uS | -1.246 uS | +3.2 % |

Plain `size` of the stage from the built stage's currents and gm/ID (tests/test_size.py::test_start_values_give_the_built_stage) gives back its widths and finger counts within 5 %. M2 (2.72 um in 8 fingers) and M3 (0.62 um in 2 fingers, four units) come back exactly, and M1 comes out at 19.28 um in 4 fingers against the drawn 20 um (-3.6 %), because the bench's replica carries 0.7 uA at VDS = VSG while M1 carries 0.717 uA at its own VDS.

tests/test_size.py also holds the choice of the worst corner, with unequal values at two corners in both orders for a row with a least limit, a row with a greatest limit and a row with both, and a constraint just inside and just outside its limit plus guard. Bad input must exit 2 with the file and line and write nothing: an undefined name, a name out of reach (`open`, `__import__`, `os`), a syntax error, a division by zero at one corner, at every corner and between plain numbers, the unknown model nokit_nmos, a bracket past the table's axes, a bracket with no zero at one corner, a lookup past the table at one corner, a length past the table in the sizes file, a missing limits file, garbled YAML and a sizes file without a described device.

## Time

Plain `size` of the stage took 7.4 s and `--evaluate --check` 8.4 s on one core, most of it in opening both tables. One evaluation of the stage at the 15 corners (both nodes and every figure) takes about 40 ms with 53 lookup calls and 23 function calls of the solves, and sizing from the start values settles in four steps of the fixed-point loop in 0.16 s.
