Design review
=============

The plan of analogsizer was reviewed before any part was built, and the findings R1 to R13 below came out of it. A second reading of the plan added the cases S1 to S5, the review of the changed output stage (a self-cascode M8 with M9 and the CMFB-driven M10) added T1 to T5, the review of the lookup tables added U1, U2 and W1 to W5, the review of the sizer plan added V1 to V5, and a reading of the OTA's design note added X1. V3 to V5 are fixed with the sizer's block description and get their rows with it. This table says how each is fixed in the project and which test or run covers it. A row whose part is not built yet says so and names the part, and the part's row stays on signoff/pending.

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
     - ``analogsizer size`` sets the widths at tt and 27 C and solves V1 at each of the 15 corners at that geometry before it looks up gm, gmb and gds (doc/size.md). tests/test_size.py::test_latch_case_against_ngspice describes this latch (tests/cases/size/stage1_latch.yaml: M2 2/2 um with its bulk on VSS, M3 one unit of 1/2 um, 0.7 uA a side) and evaluates it with ``--evaluate``: G1 is predicted at +0.845, -0.741 and -1.286 uS at tt_27, tt_m40 and ss_m40, against +0.861, -0.747 and -1.246 uS from ngspice on the same devices (within 3.2 %, the test's bound is 10 %), and test_latch_case_fails_the_margin_row finds the stage1_margin row not held. The hand sizing of the first stage (``python3 sizing/stage1_hand.py``) simulates every corner at the committed geometry and stays as a second simulation.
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
     - ``analogsizer lut`` sweeps VBS from -0.6 V to +0.6 V (doc/lut.md). tests/test_lut_accuracy.py::test_a_lookup_off_the_grid_matches_an_operating_point looks up both full tables at 36 points with VBS from -0.55 V to +0.55 V and holds every quantity to an op run of the same finger within 1 % (18 points are listed misses of 1.0 % to 12.1 %, doc/lut.md), and tests/test_lut.py::test_a_lookup_off_the_grid_names_its_axis checks that a single-point lookup past either end of each axis raises OutsideTable with that axis, while test_a_point_off_the_table_is_masked_and_the_rest_are_given masks it in a lookup of several points. tests/test_lut_population.py::test_one_candidate_off_the_table_takes_out_only_itself passes 225 candidates at 15 corners with one of them off the VBS axis (V1).
   * - R5
     - The VDS = 0 plane is singular for every ratio to id.
     - medium
     - Raw values per width, VDS from 25 mV, ratios formed at lookup with a guard.
     - ``analogsizer lut`` stores id, gm, gmb, gds and the capacitances per um of width from VDS = 25 mV, and analogsizer.lut.Table forms the ratios when it opens a table. The guard is needed: the full tables have id = 0 at 2,140 nMOS and 1,231 pMOS nodes, all at VBS = +0.5 or +0.6 V and VGS up to 150 mV with short, narrow fingers (doc/lut.md). In tests/test_lut.py, test_a_lookup_where_id_or_a_capacitance_is_zero_fails sets id, cgg or cjd to zero at one node and every single-point lookup there must raise, test_a_nan_in_a_plane_masks_the_lookups_beside_it masks the lookups beside a NaN, test_a_failed_run_fails_the_command_and_keeps_the_old_table[nan] writes a NaN into one deck's raw file and the command must fail and leave the earlier table, and test_bad_names_and_values_write_nothing refuses a VDS sweep from 0 V.
   * - R6
     - ngspice ignores OMP_NUM_THREADS, so decks run side by side stall.
     - high
     - ``set num_threads=1`` in every copied .spiceinit and in signoff's ``[spice] init``.
     - Both configurations carry the line. analogsizer/ngspice.py writes it into every run folder, tests/test_stage1_hand.py checks a run folder's copy, and tests/test_lut.py::test_each_run_folder_has_one_thread checks the copy in every LUT run folder. benchmarks/lut_speed.py ran two LUT decks at once on two cores: 1.68 s with the line, not finished in 120 s without it (doc/benchmarks.md).
   * - R7
     - A quarter of M3 is undrawable, and the gain row binds where quartering costs little.
     - medium
     - M3 is four unit instances a side, and the fault leaves one.
     - The units are drawn: four instances a side in the schematic and in the layout of ota_bulk_stage1. tests/faults/xcp_quarter_width.patch leaves one unit of M3A and of M3B in a copy of blocks/ota_bulk.sizes.yaml, and the [[fault]] entry xcp_quarter_width of signoff/ota_bulk.toml expects spec:dc_gain/schematic. ``signoff run signoff/ota_bulk.toml`` reports it caught, with the gain under 55 dB at 13 of the 15 corners (least 49.88 dB at fs_125; it holds at ss_m40 and sf_m40 with 55.20 and 55.51 dB), because the generated design's 7.4 dB of gain margin at ff_125 is less than the 12.4 dB that the fault costs there. ``size --evaluate`` of the quartered copy predicts its gain at every corner (doc/size.md), and tests/test_size_ota.py::test_quarter_width_gain_against_the_loop_bench holds that prediction to the loop bench of the same copy within 2 dB at ff_125 and ss_m40, and under 55 dB at ff_125 on both.
   * - R8
     - The CMFB loop can't be broken inside the extracted cell.
     - high
     - CMFB_OUT and CMFB_IN are ports, joined in every bench.
     - CMFB_OUT and CMFB_IN are ports of xschem/ota_bulk.sch, and benches/ota_bulk/cmloop.spice puts its probe between them with the differential loop closed. On the schematic the cmfb_phase_margin row holds at all 15 corners (least 75.9 deg at tt_125, ``signoff run`` at commit 18496f1). tests/test_ota_bulk_benches.py holds the bench to the loop opened at M10's gates at tt and 27 C. The extracted netlist waits for the block's layout.
   * - R9
     - Benches at unity feedback put the inputs at 0.6 V, far from the signed-off point.
     - medium
     - The closed-loop benches share a feedback network with a 0.3 V level shift, and op prints its input common mode.
     - benches/ota_bulk/loop.spice, cmloop.spice and op.spice share the network (VOUTP to VINN and VOUTN to VINP through 0.3 V), and op prints vin_cm_v, 0.893 to 0.908 V over the 15 corners (doc/ota_bulk.md). The offset and settle benches use the same network.
   * - R10
     - Gating the GDS build on the kit's KLayout LVS turns a planted layout fault into a crash.
     - high
     - The kit's LVS is its own make target and CI step.
     - ``make lvs-klayout`` runs run_lvs.py with --run_mode=deep on ota_bulk_stage1 as its own step of .ci/run, and the GDS rule runs only the layout generator. The no_guard_ring and no_dummies faults build only the GDS and are caught by ``make check-layout``. The cc_open fault, which must reach extraction, is not built yet.
   * - R11
     - The offset budget had an arithmetic slip.
     - low
     - The budget text is corrected.
     - The hand run (``python3 sizing/ota_bulk_hand.py``) computes the corrected sum at every corner, 3.07 mV at tt_27 for the generated sizes, and tests/test_ota_bulk_hand.py holds it within a factor of 1.5 of the sigma of 40 samples of the offset bench. The offset row holds on the schematic with mean plus and minus 3 sigma within -7.73 and +8.08 mV (fs_m40, ``signoff run`` on the views of commit c625334). The sizer's sigma_vos_mv is 3.06 mV at tt_27, 28.5 % over those 40 samples' 2.38 mV, a listed miss (analogsizer:prediction:ota_bulk:sigma_vos_mv) that comes from a narrow draw: tests/test_size_ota.py::test_offset_of_each_sample_against_its_drawn_thresholds holds its coefficients to eight samples' offsets and drawn thresholds (slope 0.98).
   * - R12
     - Magic's extraction has no p-well to nBuLay capacitance.
     - medium
     - The isolated wells are carried as the kit's isolbox where signoff can keep it, otherwise a 'tool:' row and a loop bench with the capacitance added.
     - signoff's lvs does not read an isolbox in a schematic and its pex refuses one (seen on the isolated-well twins), so the schematics carry none. The row analogsizer:pex:isolbox on signoff/pending says so, under a key of our own with a 'tool:' reason, because signoff finds no failing item of its own to list there. benches/ota_bulk/loop_isolbox.spice adds 1.46 pF from each V1 to VDD, read from the drawn stage's twelve wells by benches/ota_bulk/isolbox_wells.py, and our own rows hold it to 400 kHz and 50 deg: least 508.7 kHz at ss_125 and 78.91 deg at ff_m40 on the schematic (commit 73ad661).
   * - R13
     - Smaller budget errors (M8's gm/ID, M1's bulk current at 125 C).
     - low
     - The plan's text is corrected.
     - No test; the figures are the plan's.
   * - S1
     - CMFB_IN can only reach the wells of M7 and M8, and an n-well at 0.6 V passes 6.7 uA at ff and 125 C.
     - high
     - CMFB_IN drives a matched gate-driven pair in parallel with M7 or M8, counted in every budget.
     - sizing/cmfb_well_bias.spice shows the 6.7 uA. In xschem/ota_bulk.sch, CMFB_IN drives only the gates of M10A and M10B, sg13_lv_nmos beside M8 under M9, carrying 23.8 % to 36.7 % of the output current over the 15 corners (doc/ota_bulk.md). Their current and gds are in the op and loop benches.
   * - S2
     - The first stage and an output stage of the plan's kind can't meet the gain row and the margin row together.
     - high
     - The output stage needs A2 of 46.9 dB at ff and 125 C, so a cascode on M8 or a larger cross-forward gain.
     - ``python3 sizing/output_gain.py`` and the hand run (doc/ota_bulk_stage1.md): at best 44.1 dB against 46.9 dB for a plain output stage. With the self-cascode, A2 is 57.3 dB at ff_125 and the dc_gain row holds at all 15 corners on the schematic, least 60.9 dB at ff_125 (``python3 sizing/ota_bulk_hand.py``, commit 18496f1).
   * - S3
     - No bench can see the bias loop oscillate or fail to start.
     - high
     - An own check of the bias loop's phase margin and a VDD ramp at all 15 corners.
     - The bias generator MT1 to MT5 is in xschem/ota_bulk.sch, compensated by CT on the IBIAS node. The biasloop bench (benches/ota_bulk/biasloop.py, a command bench of signoff) breaks its loop at MT3's gate in a copy of the cell's netlist, and our own row bias_loop_phase_margin holds it at 50 deg or more: least 61.89 deg at ff_m40 on the schematic (``signoff run``, commit 73ad661). The fault unstable_bias_loop (CT at the least MIM size, about -27 deg) fails that row. The powerup bench ramps VDD from 0 V at unity feedback; VBP, VBN and both outputs end within 0.001 mV of their operating point and the block draws 7.23 uA or more at every corner, held by the rows powerup_deviation and powerup_current. With no IBIAS the block stays off (0.05 to 1.6 uA), which the row powerup_current would catch.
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
   * - T1
     - The self-cascode's current follows V1, and M10 can only add to it. With M6 mirroring the diode current, the output sits near 0.1 V at every 125 C corner.
     - high
     - M6 is a substrate nMOS of M8's length gated by V1, M10's share is an own row at every corner and sample, and the supply is budgeted at 125 C.
     - M6A and M6B are sg13_lv_nmos at 2/2 um gated by V1 in xschem/ota_bulk.sch. The op bench prints m10_share_pct for each side, and the row m10_share (at least 10 %, 40 samples at each of the 15 corners) of signoff/ota_bulk.toml holds on the schematic with 14.1 % least (ss_m40, sample 26, ``signoff run`` at commit 18496f1). The supply_current row holds at the 125 C corners, greatest 13.4 uA at ss_125. tests/test_ota_bulk_benches.py holds the share to series sources in the drains of M10A and M9A.
   * - T2
     - The gain margin at ff and 125 C was read against a padded need, and M10 in triode costs 2.3 dB of A2.
     - medium
     - M10 sits at the CMFB's output level, and the loop bench at all 15 corners is the figure.
     - The dc_gain row holds on the schematic at all 15 corners, least 62.4 dB at ff_125 (7.4 dB of margin) for the generated sizes and 60.9 dB for the hand-sized file. CMFB_OUT is set by MC4, a copy of M2, so M10's gate sits within 10 mV of V1 in weak inversion. Its drain, the self-cascode's middle node, sits at 58 to 100 mV, 0.60 to 0.67 of PSP's vdss, so M10 is not saturated in PSP's terms. Widening M9 four times saturates it for 0.35 dB more gain (doc/ota_bulk.md), and the point is on signoff/pending as analogsizer:design:m10_saturation.
   * - T3
     - Sharing the isolated wells alone does not shrink the first stage.
     - medium
     - The fingers in each shared well go in several rows.
     - Waits for the whole layout: the area row is checked on the layout of ota_bulk, which is not drawn (ota_bulk:spec:area on signoff/pending).
   * - T4
     - The isolated wells' capacitance on V1 had no figure.
     - low
     - The figure is in the plan and in the loop bench's stand-in for the 'tool:' row.
     - loop_isolbox puts 1.46 pF (zero bias) on each V1 from the drawn stage's wells. The phase margin falls by 2.4 to 5.0 deg to 78.91 deg least (ff_m40), and the unity-gain frequency moves by 0.2 to 2 % (commit 73ad661).
   * - T5
     - gmb1's range was off, so the unity-gain frequency range was off too.
     - low
     - The text is corrected.
     - The unity_gain_frequency row holds on the schematic at all 15 corners with Cc of 1.02 pF (26 by 26 um), from 507.5 kHz at ss_125 (Cc at +10 %) to 766.6 kHz at ff_m40 (Cc at -10 %).
   * - U1
     - The stored cgg was PSP's intrinsic part only, so fT was up to 5.4 times too high at L = 0.13 um, and the test of fT against gm / (2 pi cgg) used the same cgg.
     - high
     - cgg is the gate's whole capacitance, and the capacitances are held to AC currents and fT to the current gain.
     - ``analogsizer lut`` stores cgg as PSP's cgg + cgsol + cgdol + lp_cgbov (doc/lut.md). tests/test_lut_accuracy.py::test_capacitances_match_the_ac_currents_of_one_finger drives the gate, then the drain, of one 1/1 um finger at VGS = VDS = 0.6 V and VBS = +0.2 V (typ, 27 C) and holds cgg, cgd and cdd of the full tables to the imaginary parts of the AC currents within 1 %. The nMOS reads 8.941, 0.660 and 1.010 fF against 8.941, 0.660 and 1.011 fF, the pMOS 8.810, 0.495 and 0.824 fF against the same to four digits. test_ft_is_where_the_current_gain_falls_to_one finds where the drain's AC current over the gate's falls to one (drain held) and holds the table's fT to it within 10 %: 2.116 GHz against 2.296 GHz for the nMOS (-7.8 %), 0.467 GHz against 0.501 GHz for the pMOS (-6.9 %). gm / (2 pi cgg) leaves out the drain's own capacitive current, and the same test holds the measured crossing within 0.5 % to gm / (2 pi sqrt(cgg^2 - cdg^2)) with PSP's cdg and the gate to drain overlap from an op run (2.296 and 0.501 GHz).
   * - U2
     - The kit's devices do not scale with width, so a table of 5 um fingers sizes M2 and M3 with errors of 10 % to 20 %.
     - high
     - A finger-width axis of 0.3, 0.5, 1, 2 and 5 um.
     - Each deck holds one single-finger instance per width on shared nodes, and tests/test_lut.py::test_one_deck_of_several_widths_gives_the_values_of_separate_decks finds the same values, bit for bit, in separate decks. tests/test_lut_accuracy.py::test_the_stage_devices_at_their_finger_widths_match_the_hand_run looks up M1 (5 um fingers), M2 (0.34 um) and one M3 unit (0.31 um) at the operating point of ``sizing/stage1_hand.py`` at tt and 27 C (V1 = 0.231 V) and holds id, gm, gmb and gds to it within 2 %. The largest miss is gds of M2, -0.68 %. test_a_table_of_five_micron_fingers_alone_would_miss_m2_and_m3 asks the same lookups at 5 um fingers, which must miss id by more than 5 %: they miss by +15.0 % (M2) and +12.5 % (M3), and gds by +43 % and +45 %.
   * - W1
     - Snapping finger widths to the axis moves W3/W2 from 0.912 to 1.0 or 0.889.
     - high
     - No snap. Lookups take the drawn finger width and interpolate in log w.
     - analogsizer.lut.Table takes w in um on every lookup (tests/test_lut.py::test_widths_are_interpolated_in_log_w), and the stage test of U2 looks up M2 and M3 between the 0.3 and 0.5 um nodes. ``analogsizer size`` rounds finger widths to 10 nm and never snaps them, and M3 takes M2's finger width within 10 % (``finger: M2``). tests/test_size.py::test_start_values_give_the_built_stage sizes the stage from the built stage's currents and gm/ID and gets back its widths and finger counts within 5 % (M2 with 8 fingers of 0.34 um, M3 with 2 fingers of 0.31 um a unit), and tests/test_size_check.py runs ``size blocks/ota_bulk_stage1.yaml --evaluate blocks/ota_bulk.sizes.yaml --check``, which holds every device's ID, gm, gmb and gds at those finger widths to its PSP operating point at tt and -40, 27 and 125 C within 10 % (worst gds of M2, +2.84 % at tt_125), and V1, G1 and m1 to the stage1 bench at all 15 corners (V1 within 0.38 mV, G1 within 5.9 % and m1 within 5.5 %, worst at ff_27). Not built: the whole OTA's prediction check (analogsizer:prediction on signoff/pending).
   * - W2
     - Five widths at 25 bulk voltages do not fit the time budget.
     - high
     - VBS in 100 mV steps (13 values), VDS coarser above 0.5 V, 12 minutes for both tables on two cores.
     - With VDS at 25 mV over the whole range, ``taskset -c 0,1 make lut`` took 495 s in one session and 1058 s in another. VDS now steps 25 mV to 0.5 V, 50 mV to 0.8 V and 100 mV to 1.2 V (30 values in place of 48), chosen among four axes of 30 values with benchmarks/vds_steps.py (doc/lut.md), and ``taskset -c 0,1 make lut`` took 538 s for both tables in the session that took 1058 s before. .ci/run prints the time of ``make lut``. With the 0.15 um width added (V1), ``taskset -c 0,1 make lut`` took 435 s in one session. The first 28 probe points of tests/test_lut_accuracy.py lie between the bulk nodes. The VBS step alone gives at most +0.57 % at any of the first 26 (cdd/W). 12 points miss by more than 1 %, each a listed miss with its figures: 8 from the L, W, VGS and VDS steps together (1.01 % to 2.85 %), and 4 from the coarser VDS steps (1.21 % to 6.15 %, the worst at the knee of a 9 um nMOS finger at VDS = 0.525 V).
   * - W3
     - A table opened for lookups would take 3.8 GB.
     - high
     - Single-precision planes, one mask, the Dataset released.
     - analogsizer.lut.Table reads one corner and temperature at a time and keeps one array of ten columns (nine until the source junction's conductance was added) and one mask in single precision (doc/lut.md). The resident memory and opening time of both full tables are in doc/benchmarks.md. tests/test_lut.py::test_the_table_is_single_precision_and_says_what_it_holds checks the stored types.
   * - W4
     - Drain junction and overlap capacitances do not scale with the finger count.
     - medium
     - cgd and cdd are stored as intrinsic parts, and the overlap and junction apart at one finger.
     - The table holds cgd, cdd, cgdol and cjd (doc/lut.md), and Table.drain_parts gives the four parts per um for the sizer to scale (tests/test_lut.py::test_the_drain_capacitances_are_their_parts). The AC test of U1 holds the single-finger sums to the AC currents. Not built: the sizer's prediction check with a drawn finger count (analogsizer:prediction).
   * - W5
     - The pMOS cgg with overlaps is 1 % below the AC figure.
     - low
     - The gate to bulk overlap that PSP reports is added.
     - PSP reports it as lp_cgbov. In a probe run of one 0.3/10 um finger at VGS = 0.5 V and VDS = 0.6 V (typ, 27 C, not kept as a test) it read 0.219 fF for the pMOS and 4e-27 F for the nMOS. cgg includes it, and the pMOS AC test of U1 meets the AC figure to four digits.
   * - V1
     - A point outside the table stopped the whole call, so one candidate of 225 voided a generation, and the bias generator's MT3 (0.15/10 um) lay below the table's least finger width of 0.3 um.
     - high
     - The width axis gains the kit's least finger width, 0.15 um. A lookup returns a mask and never raises, and a node solve masks only the elements that fail.
     - Both tables hold fingers of 0.15, 0.3, 0.5, 1, 2 and 5 um (doc/lut.md), and tests/test_lut_accuracy.py holds lookups at 0.15 um fingers and probe points between 0.15 and 0.3 um to op runs of the same finger. In tests/test_lut_population.py, 225 M3 candidates at 15 corners in one call with one of them at VBS = 0.65 V give 224 with values and one masked, with the odd one first, in the middle and last, and the other 224 equal a call without it. The same file solves V1 of the built stage from I1 = I2(V1) + I3(V1) at all 15 corners and holds it to the stage1 bench on the schematic (``signoff sim signoff/ota_bulk.toml stage1 --schematic --samples 0``) within 1 mV (0.39 mV at most, sf_125), and masks a candidate whose bracket holds no zero alone. tests/test_lut.py masks a point off each end, a NaN in a stored plane, an empty lookup, a bracket without a zero, a lookup masked during a solve and a solve out of steps. Not built: the bracket check when a block description is read, which comes with ``analogsizer size``.
   * - V2
     - One quantity over 225 candidates and 15 corners took about 20 ms, and a generation counts 800 to 2,600 such lookups, so ``--min-area`` could not finish in five minutes. Two tables opened one after the other peaked near 2.2 GB.
     - high
     - One interpolation per device returns every quantity, Newton steps reuse the gm, gmb and gds of the same lookup, and a table is read one corner and temperature at a time.
     - benchmarks/lookup_speed.py (doc/benchmarks.md, on one core): the whole-device lookup of nine quantities at 3,375 points (225 candidates, each at its own bias at each of the 15 corners) takes 16 to 20 ms, 13 to 16 times as fast as the nine per-quantity lookups of commit c1dfb22 at the same points, with the same values. One evaluation of the first stage (VBP, V1 and G1) over 225 candidates at 15 corners takes 231 to 242 ms with 52 lookup calls, and both tables opened in one process peak at 1,667 MB with 1,568 MB resident. tests/test_lut_population.py holds the population's lookups and V1 (V1 above). The bias loop is one residual system: blocks/ota_bulk.yaml solves VBP, VBN and the IBIAS node as one group with ``lut.solve_system``, 37 evaluations of the three residuals at all 15 corners for the hand-sized file, and tests/test_size_ota.py holds its solution (each residual looked up again), a masked element, a box without a zero and a NaN residual. Not built: the search split between two processes and the timed generation of ``--min-area`` (analogsizer:size:min_area on signoff/pending).
   * - V3
     - The gain tolerance of the prediction check let a factor of 2 through, and a phase-margin estimate with the VF pole as an open-loop pole gave 62 deg at ff_m40 against 83.9 on the bench.
     - high
     - The gain within 2 dB at every corner and on the same side of 55 dB wherever the bench is more than 2 dB away, and the phase margin within 10 degrees with the VF pole inside the Miller capacitor's local loop.
     - ``make prediction`` (``analogsizer size blocks/ota_bulk.yaml --evaluate blocks/ota_bulk.sizes.yaml --check``), which CI runs after ``signoff run signoff/ota_bulk.toml``, holds dc_gain_db to the loop bench within 2 dB at all 15 corners and the three phase margins to the loop, cmloop and biasloop benches within 10 degrees (doc/size.md). Within 2 dB the prediction is also on the bench's side of 55 dB wherever the bench is more than 2 dB away. tests/test_size_ota.py::test_gain_within_2_db_both_ways puts predictions just inside and just past 2 dB on either side, and test_unity_and_margin_of_two_poles holds ``unity`` and ``margin`` to a two-pole loop solved by hand. The phase margin, with the VF pole inside the Miller capacitor's local loop, lands within 0.93 degrees of the loop bench at every corner on the generated sizes (85.0 against 84.1 deg at sf_m40), and the gain within 1 dB (+0.76 dB at ff_27), once the output counts the forward-biased source junction of the opposite M1 (gjs in the tables, held to its junction current by tests/test_lut_accuracy.py::test_source_junction_conductance_against_its_current). Without it the gain was +3.6 to +4.8 dB high at the 125 C corners.
   * - V4
     - Rows that the search moves had no figure (the CMFB's and the bias loop's phase margins) or one off by 2 to 4 times (the area, M10's share sigma).
     - high
     - Figures for both loops, a layout-area estimate held to the area row, and the share's sigma over M4 to M10 with the samples' mean shift, each compared with its bench or the drawn layout.
     - blocks/ota_bulk.yaml has cmfb_phase_margin_deg and bias_loop_phase_margin_deg from transfer functions of both loops, within 3.1 and 1.0 degrees of the cmloop and biasloop benches at every corner in ``make prediction`` on the generated sizes. Its layout_area_um2 adds the first stage's estimate, which tests/test_size_ota.py::test_stage_layout_estimate_against_the_drawn_stage and ``make prediction`` hold to the drawn stage within 15 % (it meets it to the digit), and the undrawn rest at the stage's own fill (held to the drawn GDS by test_stage_fill_against_the_drawn_stage), which gave 15,900 um2 for the hand-sized file and gives 13,005 um2 for the generated one, under the row's 15,000 with its guard of 750 (analogsizer:size:layout_area). gate_area_um2 meets W times L of the sizes file (test_gate_area_is_w_times_l_of_the_sizes_file). The sigma of M10's share over M4 to M10 with both loops closed holds sample by sample in test_share_of_each_sample_against_its_drawn_thresholds, but is 27 to 32 % above the sigma of signoff's 40 samples at tt_27 and ss_m40 in ``make prediction``, because those draws are narrower than the kit's sigma; on the hand-sized file the same coefficients applied to their drawn thresholds gave their sigma and their mean shift (doc/size.md, analogsizer:prediction:ota_bulk:sigma_m10_share_pct). The mean shift is therefore carried as an allowance and not a model: the m10_share constraint holds the share less 3 sigma less 2 points (the greatest mean shift of those samples was 1.83 points) above the row with its guard, and the generated sizes keep it with 5.8 points to spare at ss_m40. tests/test_size_ota.py::test_committed_sizes_are_a_fresh_run_of_size holds the committed sizes to a fresh run of ``analogsizer size blocks/ota_bulk.yaml``.
   * - V5
     - The quarter-width fault crashed the layout build instead of being caught.
     - medium
     - The layout and the sizer take units and fingers from the sizes file, and accept one unit of one finger or one unit with the other positions drawn as dummies.
     - ``size --evaluate`` takes units and fingers from the sizes file as drawn (the isolated wells on V1 count ``units(M3)``), and the latch case of R1 evaluates M3 as one unit of one finger. analogsizer/stage1.py takes one to four units of M3 and any finger count of M3 down to the kit's 0.15 um, layout/ota_bulk_stage1.py draws the places left over as dummy units with their wells on VSS and VDD, and ``analogsizer schematic`` leaves the units beyond the count out of the written schematic. tests/test_stage1_layout.py::test_quartered_m3_builds builds the GDS, schematic and netlist of both quarters (one unit of four, and four units of one 0.16 um finger) and counts their devices and dummies, and tests/test_size_ota.py::test_quarter_width_copy_builds_the_stage builds the stage from the committed sizes with the fault's patch applied. The fault's own build in ``signoff run`` writes both netlists and the stage's GDS. The kit's KLayout LVS matched and its DRC was clean on both quartered stages, in runs outside CI that are not kept.
   * - X1
     - The cmrr and psrr benches leave out mismatch, the only path from the input common mode and VDD to the differential output.
     - low
     - The design note says so.
     - The miss stands on signoff/pending as analogsizer:stretch:cmrr_mismatch.
