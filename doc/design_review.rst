Design review
=============

The plan of analogsizer was reviewed before any part was built, and the findings R1 to R13 below came out of it. A second reading of the plan added the cases S1 to S5. This table says how each is fixed in the project and which test or run covers it. A row whose part is not built yet says so and names the part, and the part's row stays on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Corners looked up at the sized gm/ID describe another device at each corner. M2 2/2 um and M3 1/2 um at 0.7 uA give G1 = -1.29 uS at ss and -40 C while a fixed-gm/ID sizer reports a margin.
     - high
     - The geometry is fixed at tt and 27 C, and every other corner is solved at that geometry.
     - Not built: the sizer (``analogsizer size``). The hand sizing of the first stage simulates every corner at the committed geometry (``python3 sizing/stage1_hand.py``), so it has no such error.
   * - R2
     - With M2's bulk on VSS, alpha drifts by 12 % over temperature and the first stage latches when cold.
     - high
     - M2 sits in its own isolated p-well with its bulk on its own drain.
     - Built in ota_bulk_stage1: the schematic gives M2A and M2B their drain as bulk, signoff's lvs and ``make lvs-klayout`` hold the layout to it. The hand run gives 8.05 % to 24.95 % over the 15 corners, and the 40-sample mismatch run keeps every sample above 2 % (doc/ota_bulk_stage1.md). On the extracted stage the stage1 bench (benches/ota_bulk/stage1.spice) meets the stage1_margin row in ``signoff run signoff/ota_bulk.toml``, with 5.63 % least over 40 samples at each of the 15 corners (ff_m40, sample 31).
   * - R3
     - An open-loop 50 mV latch rule fails healthy samples, and a closed-loop bench passes latched ones.
     - high
     - The stage1 bench runs open loop with a DC servo, reports margin_pct = 200 Gdm / (Gdm + Gcm) and sweeps for hysteresis.
     - benches/ota_bulk/stage1.spice, with an inductor as the DC servo, holds the extracted stage to stage1_margin and stage1_hysteresis in ``signoff run`` (least margin 5.63 %, largest hysteresis 0.27 uV). tests/test_stage1_bench.py runs it on a latching copy with M3's units at 0.75 um (margin -5.9 % and 378 mV of hysteresis at tt and -40 C), with 40 nA of offset current each way (split over 50 mV, margin within 1 %), against the PSP operating point at tt and 27 C (within 10 %), and with missing or broken inputs, which must fail.
   * - R4
     - The table's bulk axis stops at +0.4 V, below M3's bulk bias.
     - medium
     - VBS runs from -0.6 V to +0.6 V.
     - ``analogsizer lut`` sweeps VBS from -0.6 V to +0.6 V (doc/lut.md). tests/test_lut.py::test_every_quantity_matches_an_operating_point looks up the nMOS at VBS = +0.5 V and holds every quantity to an op run of the same device within 1 %, and test_a_lookup_off_the_grid_names_its_axis checks that a lookup past either end of each axis raises OutsideTable with that axis, which the sizer will take as an infeasible candidate. Not built: the sizer's test with a candidate outside the table.
   * - R5
     - The VDS = 0 plane is singular for every ratio to id.
     - medium
     - Raw values per width, VDS from 25 mV, ratios formed at lookup with a guard.
     - ``analogsizer lut`` stores id, gm, gmb, gds and cgg per um of width from VDS = 25 mV, and analogsizer.lut.Table forms the ratios when it opens a table. In tests/test_lut.py, test_a_lookup_where_id_is_zero_fails sets id to zero at one node and every ratio there must raise, test_a_failed_run_fails_the_command_and_keeps_the_old_table[nan] writes a NaN into one deck's raw file and the command must fail and leave the earlier table, and test_bad_names_and_values_write_nothing refuses a VDS sweep from 0 V.
   * - R6
     - ngspice ignores OMP_NUM_THREADS, so decks run side by side stall.
     - high
     - ``set num_threads=1`` in every copied .spiceinit and in signoff's ``[spice] init``.
     - Both configurations carry the line. analogsizer/ngspice.py writes it into every run folder, tests/test_stage1_hand.py checks a run folder's copy, and tests/test_lut.py::test_each_run_folder_has_one_thread checks the copy in every LUT run folder. benchmarks/lut_speed.py ran two LUT decks at once on two cores: 1.68 s with the line, not finished in 120 s without it (doc/benchmarks.md).
   * - R7
     - A quarter of M3 is undrawable, and the gain row binds where quartering costs little.
     - medium
     - M3 is four unit instances a side, and the fault leaves one.
     - The units are drawn: four instances a side in the schematic and in the layout of ota_bulk_stage1. Not built: the xcp_quarter_width fault and the sizer's prediction of its gain.
   * - R8
     - The CMFB loop can't be broken inside the extracted cell.
     - high
     - CMFB_OUT and CMFB_IN are ports, joined in every bench.
     - Not built: the CMFB and the cmloop bench.
   * - R9
     - Benches at unity feedback put the inputs at 0.6 V, far from the signed-off point.
     - medium
     - The closed-loop benches share a feedback network with a 0.3 V level shift, and op prints its input common mode.
     - Not built: the loop, offset, settle and op benches.
   * - R10
     - Gating the GDS build on the kit's KLayout LVS turns a planted layout fault into a crash.
     - high
     - The kit's LVS is its own make target and CI step.
     - ``make lvs-klayout`` runs run_lvs.py with --run_mode=deep on ota_bulk_stage1 as its own step of .ci/run, and the GDS rule runs only the layout generator. The no_guard_ring and no_dummies faults build only the GDS and are caught by ``make check-layout``. The cc_open fault, which must reach extraction, is not built yet.
   * - R11
     - The offset budget had an arithmetic slip.
     - low
     - The budget text is corrected.
     - Not built: the sizer's sigma_vos against the 40-sample offset bench. The hand sizing gives each load and input device 25 um2 or more of gate.
   * - R12
     - Magic's extraction has no p-well to nBuLay capacitance.
     - medium
     - The isolated wells are carried as the kit's isolbox where signoff can keep it, otherwise a 'tool:' row and a loop bench with the capacitance added.
     - signoff's lvs does not read an isolbox in a schematic and its pex refuses one (seen on the isolated-well twins), so the schematics carry none. The row analogsizer:pex:isolbox on signoff/pending says so, under a key of our own with a 'tool:' reason, because signoff finds no failing item of its own to list there. Not built: the loop bench with the capacitances added, which comes with the loop bench.
   * - R13
     - Smaller budget errors (M8's gm/ID, M1's bulk current at 125 C).
     - low
     - The plan's text is corrected.
     - No test; the figures are the plan's.
   * - S1
     - CMFB_IN can only reach the wells of M7 and M8, and an n-well at 0.6 V passes 6.7 uA at ff and 125 C.
     - high
     - CMFB_IN drives a matched gate-driven pair in parallel with M7 or M8, counted in every budget.
     - sizing/cmfb_well_bias.spice shows the 6.7 uA. Not built: the output stage and CMFB, whose rule is in doc/ota_bulk.md.
   * - S2
     - The first stage and an output stage of the plan's kind can't meet the gain row and the margin row together.
     - high
     - The output stage needs A2 of 46.9 dB at ff and 125 C, so a cascode on M8 or a larger cross-forward gain.
     - ``python3 sizing/output_gain.py`` and the hand run (doc/ota_bulk_stage1.md): at best 44.1 dB against 46.9 dB. Not built: the output stage, whose rule is in doc/ota_bulk.md.
   * - S3
     - No bench can see the bias loop oscillate or fail to start.
     - high
     - An own check of the bias loop's phase margin and a VDD ramp at all 15 corners.
     - Not built: the bias generator, whose rule is in doc/ota_bulk.md.
   * - S4
     - The plan's G1 leaves out gmb2 although M2's bulk is on its drain.
     - high
     - gmb2 is in G1, in the margin's positive part, in alpha and in the sigma.
     - tests/test_stage1_hand.py holds the formula with gmb2 to the AC margin at tt 27 C, ss -40 C and ff 125 C, and shows that the formula without it misses by more than 10 points. Not built: the sizer, whose rule is in doc/ota_bulk.md.
   * - S5
     - A crossing study of the op bench alone can't see the MIM capacitor, the loop gain or the margin.
     - medium
     - Every crossing runs loop, cmloop, stage1 and op.
     - Not built: the crossing study, whose rule is in doc/ota_bulk.md.
