# Sizing from a block description

`analogsizer size` sizes a block from a description of its design equations, the way we would size it by hand with gm/ID charts, but at every corner of the specification at once. The widths are set at tt and 27 C from each device's current and gm/ID. Every other corner is then solved at that fixed geometry: the tool finds each node voltage from its current balance, and only then looks up gm, gmb and gds there. So the cold corners show their loss of first-stage margin instead of repeating the typical gm/ID (design review R1). The description holds equations, not a netlist. The circuit itself stays in its xschem schematic, and `--check` holds the predictions to ngspice on xschem's netlist.

    analogsizer size blocks/ota_bulk_stage1.yaml                                  # sizes from the start values
    analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml          # as drawn
    analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml --check  # and ngspice
    analogsizer size blocks/ota_bulk.yaml --evaluate blocks/ota_bulk.sizes.yaml --check         # the whole OTA

Paths in a description are relative to the project's root, where the command is run. `make prediction` runs the last line, after `signoff run signoff/ota_bulk.toml`, and CI runs it after both sign-off runs.

## The description

A description is a YAML file. blocks/ota_bulk_stage1.yaml describes the first stage of the OTA (doc/ota_bulk_stage1.md), and it is the example below. blocks/ota_bulk.yaml describes the whole OTA (doc/ota_bulk.md) and repeats the stage's devices, its V1 node and its figures word for word, which tests/test_size_ota.py holds.

| section | holds |
|---|---|
| `block` | the block's name, which names the report build/size/BLOCK.md |
| `limits` | the limits file, from which the corners (process, temperature, VDD, MIM corner) and every row's limit are read; no limit is typed into a description |
| `configuration` | a sign-off configuration whose own rows the constraints may name too (signoff/ota_bulk.toml) |
| `sizes` | the sizes file that plain `size` writes |
| `tables` | the folder of the lookup tables (build/lut if left out) |
| `variables` | each sizing variable with its least, start and greatest value; the start values are the design as it stands |
| `devices` | each device or matched pair, with its model, cell, length, terminal voltages and either a current and gm/ID, a copy of another device, or a width |
| `nodes` | the node voltages that each corner must solve, in order, each as a residual whose zero is the operating point, with its bracket, or a group of coupled nodes solved together |
| `transfers` | named transfer functions of the complex frequency `s` |
| `figures` | named expressions evaluated at every corner after the nodes |
| `constraints` | rows of the limits file, each with the figure that predicts it and a guard |
| `check` | what `--check` compares with which bench figure, and how closely |

### Expressions

Every value in the description may be a number or an expression. Expressions are evaluated with asteval in a namespace that holds the variables, `vdd` of the corner, the node voltages and figures already computed, the device names, the lookups below and plain math (`sqrt`, `exp`, `log`, `log10`, `abs`, `hypot`, `atan`, `atan2`, `degrees`, `minimum`, `maximum`, `where` and `pi`). Nothing else can be reached from an expression, so `open` or `__import__` is an undefined name. Node voltages and figures are arrays over the corners, and variables are plain numbers.

| lookup | gives, for one side of the device at its own terminal voltages |
|---|---|
| `id(M)`, `gm(M)`, `gmb(M)`, `gds(M)` | A and S of the whole side (units times fingers) |
| `cgg(M)` | F, the whole gate capacitance |
| `cgd(M)`, `cdd(M)` | F, intrinsic plus the overlap and junction of single fingers, which is an upper bound where fingers share drains |
| `gjs(M)` | S, the source junction's conductance of the whole side |
| `ft(M)` | Hz, gm / (2 pi cgg) |
| `vgs(M, i)` | V, the gate voltage at which the side carries current i at its own VDS and VBS |
| `w(M)`, `l(M)`, `fingers(M)`, `units(M)` | the drawn width of one instance over all its fingers, its length in um, its finger count and its instances a side |
| `area(M)` | um2, the gate area of one side |
| `sigma_vt(M)` | V, the threshold sigma of one side from the kit's Pelgrom coefficient (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, the delvto_mm of the kit's mismatch library) |
| `cap(C)` | F of a cap_cmim at the corner: 1.5 fF/um2 of plate (1.65 with cap_wcs, 1.35 with cap_bcs) and 0.04 fF/um of edge, with the model's temperature terms, as the kit's capacitors_mod.lib has it |
| `cell_w(M, well)`, `cell_h(M, well)` | um, the width and height of one unit's cell as analogsizer's mos primitive draws it (`footprint`), with a dummy at each end, in an n-well (`'nwell'`), an isolated p-well (`'isolated'`) or on the substrate (`'substrate'`); `fingers=` draws part of the unit |
| `well_cap(M)` | F, the p-well to NBL junction of one isolated cell at zero bias, from the kit's isolbox model (`analogsizer.layout.tech.isolbox_ff`, which benches/ota_bulk/isolbox_wells.py uses too) |
| `unity(T)`, `margin(T)`, `dc(T)` | of a transfer function: Hz where its magnitude first falls through 1, 180 degrees plus its phase there (the phase taken from 0.1 Hz), and its real part at 0.1 Hz |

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
    fingers: 4
    vgs: v1
    vds: v1
    vbs: v1
```

`instances` names the devices of a matched pair in the sizes file, and one entry sizes both. `vgs`, `vds` and `vbs` are the terminal voltages as expressions of the nodes, as magnitudes from the source for a pMOS (as in the tables), and a positive `vbs` is forward bias. M2's bulk sits on its drain, so all three are V1.

The width comes from one of three keys. With `current` and `gmid`, the tool finds the VGS that gives that gm/ID at the device's length, finger width, VDS and VBS at tt and 27 C, and the width that carries the current there. With `current` alone, the device carries its current at its own `vgs`, which suits a device whose gate another device sets (the OTA's M6 and M8 on V1, and M7 on VF), because its gm/ID is then a result and not a choice. With `copy: M1`, the device takes M1's geometry. With `width`, the whole width of one side is an expression, such as M3's `width: r3 * w(M2)`. `units` draws a side as that many equal instances (M3 has four, so that a quarter of the pair is one unit).

The finger count follows from `fingers` (a fixed count), from `finger: M2` (the count that comes closest to M2's finger width, which must then lie within 10 % of it) or otherwise from the fewest fingers of at most 5 um. `even: true` rounds the count up to an even number, because the stage's layout draws its devices in halves. Finger widths are rounded to 10 nm and not snapped to the table's axis. Because the current per um depends on the finger width, the widths, the finger counts and the nodes are found together in a fixed-point loop, which settles in four steps for the stage. The loop solves its nodes at tt and 27 C alone, because a geometry still on its way may have no operating point at another corner, and a node that has no zero is allowed until the widths settle. A device sized at its own `vgs` waits for the nodes whose devices are all sized, so the OTA's M6 sees V1 solved in the same step. A width whose correction changes sign from one step to the next takes half its step from then on, because M8 and the node V8 that M9 (ten times M8) sets on its drain otherwise swap between two widths.

### Nodes

```yaml
  v1:
    zero: id(M1) - id(M2) - id(M3)
    slope: -gds(M1) - gm(M2) - gmb(M2) - gds(M2) - gm(M3) - gmb(M3) - gds(M3)
    between: [0.025, 0.6]
```

Each node is solved at all corners in one vectorised call of `lut.solve` (doc/lut.md, Solving a node), in the order given. `slope` is the derivative of the residual, written from the gm, gmb and gds that the same lookups give, and it lets the solve take Newton steps. Without it the solve takes secant steps. A bracket must keep the terminal voltages that it sets inside the table's axes at both ends: the tool checks this before it evaluates anything, and refuses a bracket that reaches past them. A corner whose bracket holds no zero is an error that names the node and the corner.

A group of coupled nodes is solved together, as the OTA's bias loop is:

```yaml
  bias:
    unknowns:
      vbp: [vdd - 1.15, vdd - 0.05]
      vbn: [0.05, 1.1]
      vib: [0.05, 1.15]
    zeros:
      - id(MT1) - id(MT4)
      - iref - id(MT2)
      - id(MT5) - id(MT3)
```

`lut.solve_system` takes Newton steps on a forward-difference Jacobian from the middle of the brackets, at all corners at once, and halves a step until the residuals, each scaled by its largest slope, fall. It never leaves the brackets. A corner that does not settle in 40 steps, or whose lookup leaves the table, is an error that names the group and the corner. At the hand-sized geometry the bias loop takes 37 evaluations of its three residuals at all 15 corners, the Jacobian's columns included.

A bracket may follow an earlier node, such as the self-cascode's middle node `v8: between: [0.025, v1]`. The bracket check then puts each later node in the middle of its own bracket at each end of the earlier one.

### Capacitors

```yaml
  CC:
    instances: [CCA, CCB]
    model: cap_cmim
    cell: ota_bulk
    capacitance: cc
```

Plain `size` draws a square plate that gives the capacitance at cap_typ and 27 C, on the 10 nm grid. `--evaluate` takes the plate from the sizes file. `cap(CC)` gives the capacitance at each corner with the corner's MIM section.

### Transfer functions

A transfer function is an expression of `s`, and it may use the figures above the one that asks for it and the transfer functions above it in its own section. The tool evaluates it from 0.1 Hz to 1 GHz at 40 points a decade, as the loop benches sweep, and interpolates the crossing in log f and log |T|. The OTA's differential loop at unity feedback is

```yaml
transfers:
  gm_vf: gm_sc + k * gm(M7) / (1 + s * cf / gf)
  loop: >-
    gmb(M1) * (gm_vf - s * c_miller) / ((g1 + s * (c1 + c_miller)) * (gout + s * (cl + c_miller))
    + s * c_miller * (gm_vf - s * c_miller))
```

that is, V1 and the output as two nodes with the Miller capacitor across them, and the VF pole inside the output's transconductance, so inside the Miller capacitor's local loop (design review V3). A loop that is under unity at 0.1 Hz, or has not fallen to it by 1 GHz, is an error that names the transfer function's line and the corner.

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

### The check

`--check` puts the predictions beside ngspice, as the description's `check` section says. For the stage, the stage1 bench runs on xschem's netlist of the sizes at every corner (build/netlist/ota_bulk_stage1.spice for the committed sizes, otherwise a netlist written under build/size/check/), with its bias replica drawn as one side of M1 and its side current and common mode taken from i1 and vcm. V1 must lie within 1 mV of the bench's v1_v, G1 within 10 % of the bench's Gdm (which is G1 of one side) and m1 within 10 % of margin_pct. The same bench with its control block replaced by `op` gives each device's PSP operating point at tt and -40, 27 and 125 C, summed over the units of side A, and ID, gm, gmb and gds must lie within 10 %. A tolerance in % is a share of ngspice's figure. The comparisons go into the report as one more table, and the command exits 1 on a miss. A missing bench figure, a failed run or a NaN is an error and never a pass.

The OTA's check section has several parts. `benches` lists the benches that run here: the stage1 bench at every corner with M1's predicted current, and the op bench's operating point at tt and -40, 27 and 125 C, where `cells` names the stage's instance inside the block (x1). `signoff` reads the figures of the loop, loop_isolbox, cmloop, biasloop and op benches at every corner from the logs of the last `signoff run signoff/ota_bulk.toml`, and the sigma of M10's share and of the offset from its values.csv. Those figures are of the committed sizes only, so `--evaluate` of another file must run its own benches. signoff's report.json names the SHA-256 of each input, and a report whose netlist is not the one built now is an error, as is a missing log or figure. `layout` compares a figure with the bounding box of a drawn cell. A tolerance in points is a difference in the figure's own unit, and a figure printed for each side (M10's share) is judged by its lesser side, as signoff judges the row.

A miss that we know of stays on signoff/pending as a row `analogsizer:prediction:BLOCK:FIGURE` whose reason names each corner that misses. The command then calls it a listed miss, and exits 1 only on a miss that no row names or on a row under which nothing misses any more.

## Proofs

Each proof below is a test that CI runs. The figures of the stage are from runs at commit e7d01cc, whose sizes `analogsizer size blocks/ota_bulk.yaml` wrote, on the tables of `make lut`.

The built stage, `analogsizer size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml --check` (tests/test_size_check.py): all 81 comparisons hold.

| comparison | tolerance | worst | corner |
|---|---|---|---|
| V1 against the stage1 bench | 1 mV | -0.9997 mV | ff_125 |
| G1 against the bench's Gdm | 10 % | +3.02 % | tt_125 |
| m1 against margin_pct | 10 % | +2.97 % | tt_125 |
| ID of every device against its operating point | 10 % | -0.39 % (M3) | tt_125 |
| gm | 10 % | -0.42 % (M3) | tt_125 |
| gmb | 10 % | -0.52 % (M3) | tt_125 |
| gds | 10 % | +6.17 % (M2) | tt_125 |

V1 at ff_125 holds by 0.3 uV. M2's fingers of 0.66 um and M3's of 0.6 um lie between the table's widths of 0.5 and 1 um, where the hand-sized fingers of 0.34 and 0.31 um sat next to the 0.3 um width and missed by 0.38 mV at most. tests/test_lut_population.py, which reads V1 from signoff's own stage1 run printed to 10 uV, finds -1.004 mV there, a listed miss (analogsizer:size:v1_width_step). The stage's predicted m1 - 3 sigma is 6.39 % at ff_m40, which keeps the stage1_margin row (2 %) with its guard of one point and 3.4 points to spare.

The sigma of m1 misses. It takes only the load thresholds, as sizing/stage1_mismatch.py does, and is 47.9 % above the sigma of the stage1 bench's 40 samples at tt_27 (1.115 against 0.754 points) and 45.5 % above at ff_m40 (1.420 against 0.976), where 25 % is allowed. Both are listed misses of tests/test_size_check.py, read from `signoff sim signoff/ota_bulk.toml stage1 --corner tt_27,ff_m40 --schematic --samples 40`, and the row analogsizer:size:sigma_m1 of signoff/pending holds them. The estimate errs on the safe side.

The latch of design review R1 (tests/test_size.py::test_latch_case_against_ngspice) is described in tests/cases/size/stage1_latch.yaml: M2 2/2 um with its bulk on VSS, M3 one unit of 1/2 um, 0.7 uA a side. Because M2's bulk stays on VSS when V1 moves, gmb2 drops out of its G1, and ngspice's G1 from the operating point equals the stage's own AC differential conductance to 1 %. `--evaluate` predicts the latch at the cold corners:

| corner | predicted G1 | ngspice G1 | difference |
|---|---|---|---|
| tt_27 | +0.845 uS | +0.861 uS | -1.9 % |
| tt_m40 | -0.741 uS | -0.747 uS | -0.8 % |
| ss_m40 | -1.286 uS | -1.246 uS | +3.2 % |

Plain `size` of the stage from its start values (tests/test_size.py::test_start_values_give_the_built_stage) gives back the committed stage within 5 %, and in fact exactly: M1 at 19.28 um in 4 fingers, M2 at 2.64 um in 4 fingers and M3 at 0.6 um in one finger, four units, the same as the whole block's description writes.

tests/test_size.py also holds the choice of the worst corner, with unequal values at two corners in both orders for a row with a least limit, a row with a greatest limit and a row with both, and a constraint just inside and just outside its limit plus guard. Bad input must exit 2 with the file and line and write nothing: an undefined name, a name out of reach (`open`, `__import__`, `os`), a syntax error, a division by zero at one corner, at every corner and between plain numbers, the unknown model nokit_nmos, a bracket past the table's axes, a bracket with no zero at one corner, a lookup past the table at one corner, a length past the table in the sizes file, a missing limits file, garbled YAML and a sizes file without a described device.

### The whole OTA

blocks/ota_bulk.sizes.yaml is written by `analogsizer size blocks/ota_bulk.yaml` from the description's start values, and tests/test_size_ota.py::test_committed_sizes_are_a_fresh_run_of_size sizes the block again on the tables that CI has just built and fails on any line that differs, the first line's commit aside (a file can't name the commit that holds it). The start values keep the hand-sized block's currents and ratios with three changes. M2 is drawn in four fingers of 0.66 um and M3 in units of one 0.6 um finger, which takes the stage from 7,322 to 5,659 um2 and the block's estimate from 15,900 to 13,005 um2, under the area row with its guard. i7 is 2.4 uA, which keeps the supply current 0.65 uA inside its guard at ff_125. s10 is 0.38, so that M10's share less 3 sigma and a mean shift of 2 points keeps 5.8 points over the row's 10 % and its guard at ss_m40. The mean shift is an allowance and not a model: the mean of signoff's 40 samples of the hand-sized file sat 0.84 to 1.83 points below the op bench's nominal share, and the same coefficients applied to the thresholds that those samples drew gave that shift, so it belongs to the draw. M6, M7 and M8 carry their currents at the gate voltages that V1 and VF give them, so the share at tt_27 is s10 to within a point (test_devices_at_their_own_gate_carry_their_currents).

`make prediction`, that is `analogsizer size blocks/ota_bulk.yaml --evaluate blocks/ota_bulk.sizes.yaml --check` after `signoff run signoff/ota_bulk.toml`, both on the views of commit c625334: 397 comparisons, 3 misses, all listed on signoff/pending. Every device lies inside the tables at every corner.

| comparison | tolerance | worst | corner |
|---|---|---|---|
| ID of each of the 20 devices against its operating point (tt at -40, 27 and 125 C) | 10 % | +7.34 % (MC1) | tt_125 |
| gm | 10 % | +6.11 % (MC1) | tt_125 |
| gmb | 10 % | +5.99 % (MC1) | tt_125 |
| gds | 10 % | +9.36 % (MC1) | tt_125 |
| G1 against the stage1 bench at M1's predicted current | 10 % | +1.95 % | tt_125 |
| m1 against margin_pct | 10 % | +4.19 % | ff_125 |
| dc_gain_db against the loop bench | 2 dB | +0.76 dB | ff_27 |
| ugf_khz against the loop bench | 10 % | +5.65 % | ff_125 |
| phase_margin_deg against the loop bench | 10 deg | +0.92 deg | sf_m40 |
| isolbox_ugf_khz and isolbox_phase_margin_deg against the loop_isolbox bench | 10 %, 10 deg | +5.72 %, +1.29 deg | ff_125, sf_m40 |
| cmfb_phase_margin_deg against the cmloop bench | 10 deg | +3.07 deg | tt_m40 |
| bias_loop_phase_margin_deg against the biasloop bench | 10 deg | -0.94 deg | ff_125 |
| supply_ua against the op bench | 10 % | +3.65 % | ff_27 |
| m10_share_pct against the op bench, lesser side | 2 points | -1.12 points | ff_125 |
| sigma_m10_share_pct against signoff's 40 samples (80 values) | 25 % | +31.76 % at tt_27, +27.25 % at ss_m40, listed misses | |
| sigma_vos_mv against the offset row's 40 samples | 25 % | +28.48 % (3.063 against 2.384 mV), listed miss | tt_27 |
| stage1_layout_area_um2 against build/gds/ota_bulk_stage1.gds | 15 % | 0.00 % (5,659.38 um2) | |

Within 2 dB, a predicted gain also lies on the bench's side of 55 dB wherever the bench is more than 2 dB from it, so that part of design review V3 needs no test of its own. Predicted against simulated at each corner (G1 in uS):

| corner | gain (dB) | UGF (kHz) | PM (deg) | CM PM (deg) | bias PM (deg) | supply (uA) | M10 share (%) | G1 | m1 (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 73.61 / 73.44 | 608.3 / 600.7 | 86.2 / 85.5 | 85.8 / 84.0 | 66.3 / 66.2 | 9.97 / 9.79 | 38.01 / 38.90 | 0.842 / 0.849 | 11.78 / 11.69 |
| tt_m40 | 75.33 / 75.31 | 694.8 / 700.4 | 85.4 / 84.5 | 95.7 / 92.6 | 65.9 / 65.4 | 8.10 / 8.06 | 37.07 / 37.23 | 1.036 / 1.048 | 11.72 / 11.64 |
| tt_125 | 66.48 / 66.45 | 560.0 / 543.3 | 86.4 / 85.7 | 79.3 / 79.3 | 66.8 / 67.4 | 12.68 / 12.41 | 38.44 / 39.41 | 0.819 / 0.804 | 14.81 / 14.31 |
| ss_27 | 73.13 / 73.05 | 551.3 / 562.4 | 86.1 / 85.3 | 91.5 / 89.4 | 69.0 / 68.7 | 9.13 / 9.17 | 35.35 / 36.05 | 0.903 / 0.915 | 12.59 / 12.58 |
| ss_m40 | 74.96 / 74.94 | 635.4 / 664.5 | 84.9 / 84.0 | 100.9 / 98.9 | 68.8 / 68.0 | 7.39 / 7.57 | 32.93 / 32.95 | 1.132 / 1.152 | 12.74 / 12.75 |
| ss_125 | 67.31 / 67.21 | 500.8 / 500.1 | 86.4 / 85.8 | 83.3 / 83.1 | 69.3 / 69.7 | 11.68 / 11.67 | 36.75 / 37.63 | 0.716 / 0.722 | 13.17 / 13.08 |
| ff_27 | 74.54 / 73.79 | 678.9 / 654.3 | 86.3 / 85.5 | 81.6 / 80.3 | 63.2 / 63.4 | 10.66 / 10.29 | 39.90 / 40.81 | 0.778 / 0.780 | 10.92 / 10.75 |
| ff_m40 | 76.41 / 76.11 | 769.0 / 754.3 | 85.7 / 84.8 | 90.8 / 87.7 | 62.7 / 62.4 | 8.68 / 8.47 | 39.65 / 40.03 | 0.932 / 0.937 | 10.61 / 10.45 |
| ff_125 | 63.08 / 62.44 | 633.5 / 599.6 | 86.1 / 85.5 | 77.5 / 78.0 | 64.4 / 65.3 | 13.60 / 13.13 | 39.42 / 40.54 | 1.280 / 1.258 | 21.70 / 20.83 |
| sf_27 | 73.98 / 73.77 | 618.2 / 623.2 | 86.0 / 85.2 | 88.6 / 86.7 | 66.4 / 66.2 | 9.53 / 9.51 | 36.32 / 37.22 | 0.873 / 0.884 | 12.19 / 12.14 |
| sf_m40 | 75.92 / 75.72 | 706.0 / 730.1 | 85.0 / 84.1 | 98.5 / 95.8 | 66.1 / 65.4 | 7.71 / 7.85 | 34.14 / 34.48 | 1.085 / 1.102 | 12.23 / 12.20 |
| sf_125 | 67.61 / 67.43 | 573.0 / 564.4 | 86.2 / 85.5 | 81.5 / 81.7 | 67.0 / 67.5 | 12.18 / 12.06 | 37.49 / 38.51 | 0.731 / 0.740 | 13.40 / 13.26 |
| fs_27 | 73.49 / 73.23 | 598.9 / 582.6 | 86.4 / 85.7 | 83.5 / 82.0 | 66.1 / 66.2 | 10.31 / 10.00 | 39.31 / 40.15 | 0.811 / 0.813 | 11.35 / 11.22 |
| fs_m40 | 75.15 / 75.17 | 684.9 / 677.2 | 85.7 / 84.9 | 92.7 / 90.2 | 65.8 / 65.4 | 8.41 / 8.21 | 39.19 / 39.26 | 0.985 / 0.991 | 11.18 / 11.05 |
| fs_125 | 64.84 / 64.53 | 548.0 / 525.2 | 86.5 / 85.9 | 77.7 / 77.7 | 66.7 / 67.4 | 13.10 / 12.71 | 39.06 / 40.03 | 0.981 / 0.967 | 17.34 / 16.84 |

The inputs sit 0.3 V above the outputs, so M1's source junction to its n-well is forward biased by 0.3 V, and each output drives that junction of the opposite input. The description counts the junction's conductance gjs(M1) in the output's conductance. At 125 C it is as much as a third of the output's conductance, and at 27 C and below it is a thousand times smaller. Without it, the first version of the description (commit b5ea1f6) was above the loop bench by +3.6 to +4.8 dB at the five 125 C corners. tests/test_lut_accuracy.py holds the table's gjs to the slope of the junction current of two op runs 10 mV apart.

The sigma of M10's share takes the threshold of each device of M4 to M10 through the linearised operating point with both loops closed. The common-mode loop settles a common error through M10 by held / (1 + held), where held is the common-mode loop's gain at DC, and the rest through the feedback network. Its coefficients hold sample by sample: tests/test_size_ota.py::test_share_of_each_sample_against_its_drawn_thresholds runs eight mismatch samples of the op bench, reads the threshold shift that each drew, and the description's coefficients give each side's change of share from ngspice's own share without mismatch with a slope of 0.8 to 1.25 and an RMS residual of at most 0.5 points. The sigma still misses signoff's 40 samples, by +31.8 % at tt_27 and +27.2 % at ss_m40. On the hand-sized file the same coefficients applied to the shifts that those 40 samples drew gave their sigma and their mean shift, so the fixed draws are narrower than the kit's sigma.

The offset's sigma misses the same way. Its coefficients hold sample by sample: tests/test_size_ota.py::test_offset_of_each_sample_against_its_drawn_thresholds runs eight mismatch samples of the offset bench, reads the threshold shift that each drew in M1, M2 and every unit of M3, and the description's gm / gmb1 give each sample's offset with a slope of 0.98 and an RMS residual of 0.65 mV against 2.23 mV of offset (the test allows 0.8 to 1.25 and half the offset's RMS). A least-squares fit of the 40 samples' offsets at tt_27 on the thresholds that they drew (printed with delvto in copies of each sample's deck, not kept) gives -4.08, 1.33 and 1.36 mV of offset per mV of the M1, M2 and M3 threshold differences, against the description's gm / gmb1 of 4.28, 1.46 and 1.33. The draws themselves give the M1 difference 0.73 of the kit's sigma and the M3 difference 0.85, so the 40 samples' sigma of 2.38 mV is that of a narrow draw. On the hand-sized file the same estimate met the samples within 5.4 %.

Second computations in tests/test_size_ota.py:

| figure | against | result |
|---|---|---|
| gate_area_um2 | W times L of every instance, unit and plate of the sizes file, summed in the test | 2,727 um2, equal |
| a1_db, a2_db, k at tt_27 | sizing/ota_bulk_hand.py's AC drive in the closed feedback network | within 1 dB, 1 dB and 5 % |
| c_wells | benches/ota_bulk/isolbox_wells.py on the drawn GDS | 1,143 fF, within 1 % |
| stage1_layout_area_um2 | the drawn stage's bounding box | within 15 % |
| stage1_fill | the device cells of the drawn GDS over its bounding box | within 1 % |
| the bias loop's nodes | MT1 against MT4, MT2 against IBIAS and MT5 against MT3, looked up again | within 1e-5 |
| cap(CC) | the kit's area and edge terms by hand at tt_27 and ss_m40 | equal |
| unity, margin, dc | a two-pole loop solved by hand | within 0.2 % and 0.2 deg |
| id(M6), id(M7), id(M8) at tt_27 | i6, i7 and (1 - s10) i7 of the description | within 1 % |
| sigma_vos_mv's coefficients | the offsets of eight mismatch samples of the offset bench from their drawn thresholds | slope 0.8 to 1.25, RMS residual under half the offset's |

The layout estimate of the first stage follows layout/ota_bulk_stage1.py's placement cell by cell (four rows of isolated wells, M3 beside half of M2 beside M3, and the input pair's four halves in a row below, each group in its guard ring), with each cell's size from analogsizer's mos primitive itself (`analogsizer.layout.mos.footprint` draws the cell and measures it), so it meets the drawn stage to the digit. The rest of the block is not drawn, and the estimate takes its cells at the fill of the stage's box, the stage's own cells over its box (60.5 %, 58.5 % for the hand-sized stage), and each capacitor with its Metal5 border and spacing (analogsizer:size:layout_area on signoff/pending). tests/test_size_ota.py::test_stage_fill_against_the_drawn_stage holds that fill to the device cells of the drawn GDS over its box within 1 %.

Every constraint of the description holds with its guard. The narrowest margins past limit and guard are the bias loop's phase margin (2.7 deg at ff_m40), the supply current (0.65 uA at ff_125), the stage1_margin row (3.3 points at ff_m40), the gain (5.1 dB at ff_125) and M10's share (5.8 points at ss_m40).

### The quarter-width fault

tests/faults/xcp_quarter_width.patch leaves one unit of M3A and of M3B, and the layout draws the other three places of each side as dummy units (doc/ota_bulk_stage1.md). `analogsizer size blocks/ota_bulk.yaml --evaluate` of the patched copy predicts its gain, and `python3 sizing/ota_bulk_hand.py --sizes COPY` measures it with the loop bench, both at commit e7d01cc:

| corner | good design, bench (dB) | quartered, predicted (dB) | quartered, bench (dB) | difference (dB) | gain row |
|---|---|---|---|---|---|
| tt_27 | 73.44 | 53.24 | 53.24 | +0.00 | fails |
| tt_m40 | 75.31 | 54.64 | 54.81 | -0.17 | fails |
| tt_125 | 66.45 | 49.70 | 50.16 | -0.46 | fails |
| ss_27 | 73.05 | 53.31 | 53.44 | -0.13 | fails |
| ss_m40 | 74.94 | 54.92 | 55.20 | -0.28 | holds |
| ss_125 | 67.21 | 49.50 | 50.01 | -0.51 | fails |
| ff_27 | 73.79 | 53.42 | 53.32 | +0.10 | fails |
| ff_m40 | 76.11 | 54.68 | 54.82 | -0.14 | fails |
| ff_125 | 62.44 | 49.85 | 50.02 | -0.17 | fails |
| sf_27 | 73.77 | 53.79 | 53.79 | +0.00 | fails |
| sf_m40 | 75.72 | 55.37 | 55.51 | -0.14 | holds |
| sf_125 | 67.43 | 49.95 | 50.39 | -0.44 | fails |
| fs_27 | 73.23 | 52.84 | 52.86 | -0.02 | fails |
| fs_m40 | 75.17 | 54.09 | 54.33 | -0.24 | fails |
| fs_125 | 64.53 | 49.48 | 49.88 | -0.40 | fails |

The prediction lies within 0.51 dB of the bench at every corner. The bench says the fault is not caught at ss_m40 and sf_m40, where the quartered gain stays at 55.20 and 55.51 dB, and the prediction (54.92 and 55.37 dB) is within 2 dB of it there. At the other 13 corners the gain row fails, so `signoff run` reports the fault caught at spec:dc_gain/schematic (least 49.88 dB at fs_125). The quartered copy also draws 15.8 uA at ff_125 on the bench, over the supply row, because V1 rises once M2 takes most of M3's share of I1. The prediction gives 18.5 uA there; the supply figure is held to the bench only for the committed sizes, and for this copy it is 17 % high. tests/test_size_ota.py::test_quarter_width_gain_against_the_loop_bench holds the prediction to the bench at ff_125 and ss_m40.

## Time

Plain `size` of the stage took 7.4 s and `--evaluate --check` 8.4 s on one core, most of it in opening both tables. One evaluation of the whole OTA at the 15 corners takes 0.53 s with 433 lookup calls, plain `size` of it settles in 8 steps of the fixed-point loop in 4.2 s, and `make prediction` took 10 s on two cores, its 15 stage1 runs and 3 operating points included. One evaluation of the stage at the 15 corners (both nodes and every figure) takes about 40 ms with 53 lookup calls and 23 function calls of the solves, and sizing from the start values settles in four steps of the fixed-point loop in 0.16 s.
