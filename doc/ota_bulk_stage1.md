# ota_bulk_stage1: first stage of the bulk-driven OTA

The first stage turns the input voltage on the n-wells of a pMOS pair into a differential voltage on V1P and V1N. M1A and M1B (sg13_lv_pmos) have their sources at VDD and their gates at VBP, and their bulks, each in its own n-well, are the inputs VINP and VINN at a 0.9 V common mode. Each drain is loaded by a diode-connected sg13_lv_nmos (M2A, M2B) with its bulk on its own drain, and by one half of a cross-coupled nMOS pair (M3A, M3B) whose drain sits on one node and whose gate and bulk sit on the other. M2 and M3 each sit in their own isolated p-well. Each side of M3 is four equal unit instances in parallel, so that a quarter of the pair is one unit.

The cross-coupled pair cancels most of the diode conductance and so sets the gain. With M2's bulk on its drain, the net differential conductance of one node is

    G1 = gm2 + gmb2 + gds1 + gds2 + gds3 - gm3 - gmb3

and the stage gain from the bulk inputs is A1 = gmb1 / G1. G1 must stay positive at every corner and mismatch sample, because a negative G1 makes the stage a latch. We report it as a margin, the share of the positive part that is left:

    margin_pct = 100 G1 / (gm2 + gmb2 + gds1 + gds2 + gds3)

## Sizes

The committed sizes are in blocks/ota_bulk.sizes.yaml, which `analogsizer size blocks/ota_bulk.yaml` writes (doc/size.md). The pair current is 0.7 uA per side, set by a replica of M1 in the testbench.

| device | model | W (um) | L (um) | fingers | finger W (um) | instances | gate area per side (um2) |
|---|---|---|---|---|---|---|---|
| M1A, M1B | sg13_lv_pmos | 19.28 | 2.0 | 4 | 4.82 | 1 | 38.6 |
| M2A, M2B | sg13_lv_nmos | 2.64 | 10.0 | 4 | 0.66 | 1 | 26.4 |
| M3A, M3B | sg13_lv_nmos | 0.6 per unit | 10.0 | 1 per unit | 0.60 | 4 | 24.0 |

So W3/W2 is 0.909 at equal length. At tt and 27 C, M1 runs at gm/ID = 25 and gmb/ID = 5.8 S/A (weak inversion), and the loads at gm/ID = 16.5. The hand-sized stage that came before had the same lengths and ratio with M1 at 20 um, M2 in eight fingers of 0.34 um and M3 in units of two 0.31 um fingers. Its rows of 10 um devices were twice as long, and the stage took 7,322 um2 against 5,659 um2 now.

The bench and the layout read these sizes through analogsizer/stage1.py. M1 and M2 are drawn in two halves, so their finger counts must be even. M3 can have from one to four units a side, any finger count and fingers down to the kit's 0.15 um. The layout has four places a side for M3 and fills them in the order of LOAD_ROWS in layout/ota_bulk_stage1.py. A place left over holds a dummy unit, a cell of the unit's size whose fingers are all tied to its p-well, with the p-well on VSS and the n-well ring on VDD. For example, with `units: 1` the bottom row holds M3A_1 and M3B_1 and the other six places hold dummy units (M3A_2_dummy and so on). `analogsizer schematic` then leaves the instances beyond the count out of the built schematic and names them on stdout, and a single unit left takes the entry's own name (M3A). A one-finger unit has its gate pad in the middle of the gate bar, because the bar's right end sits beside the drain pad.

The pads of an M3 unit are placed for the committed 10 um length. At 0.8 um the body tie's Metal2 comes within 30 nm of the source pad (rule M2.b) at any finger count, so a much shorter M3 needs its pads moved first.

## Testbench

sizing/stage1_hand.spice holds the stage at one corner. It instantiates the subcircuit ota_bulk_stage1 as xschem netlists it, so the stage is written once, in its schematic. sizing/stage1_hand.py copies build/netlist/ota_bulk_stage1.spice (`make netlists`) into each run folder with the corner's include file, runs the deck at the 15 corners of signoff/ota_bulk.limits.toml (one folder each under build/stage1_hand/, four ngspice processes at a time) and prints one table. It first checks that every device line of the netlist carries the w, l and ng of blocks/ota_bulk.sizes.yaml, so a netlist older than the sizes fails. With `--sizes FILE` the script writes that file's sizes into the schematic and netlists it with xschem under its build folder, as the Makefile does, before it runs.

VBP comes from a diode-connected replica of M1 (same size, bulk at 0.9 V) fed by an ideal 0.7 uA sink, so the pair current follows the corner. A 1e12 H inductor from V1P to V1N shorts the two nodes at DC only. It holds the balanced operating point when G1 is negative or when a mismatch sample pulls the stage off balance, and at 1 Hz its admittance is purely imaginary, so it does not touch the real parts that we read. AC currents of 1 A into V1P and V1N at 1 Hz, first in antiphase and then in phase, give Gdm and Gcm, and margin_pct = 200 Gdm / (Gdm + Gcm). A third AC run drives VINP and VINN in antiphase and reads A1 directly. The PSP operating point of each device (for example `@n.xdut.xm3a1.nsg13_lv_nmos[gm]`, summed over the four M3 units) gives the same margin by the formula above.

The testbench contains no isolbox junctions, no wiring and no layout parasitics, and the current sink is ideal.

## How the sizes were chosen

The attempts below chose the hand-sized stage, whose lengths and W3/W2 the generated sizes keep. We kept M1 at 20 um by 2 um and gave each load about 25 um2 of gate for the offset budget. Every attempt is kept in sizing/attempts/ and can be rerun with `python3 sizing/stage1_hand.py --sizes sizing/attempts/attemptN.sizes.yaml`.

| attempt | M2 W / fingers | M3 unit W / fingers | L2 = L3 | W3/W2 | margin tt 27 C | least margin | greatest margin | A1 at ff 125 C | V1 at ff 125 C |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 12.0 / 4 | 2.80 / 2 | 2 um | 0.933 | 26.19 % | 21.31 % (ff_27) | 56.03 % (ff_125) | -8.23 dB | 44 mV |
| 2 | 12.0 / 8 | 2.70 / 2 | 2 um | 0.900 | 15.75 % | 13.85 % (ff_m40) | 53.48 % (ff_125) | -7.51 dB | 46 mV |
| 3 | 12.0 / 8 | 2.86 / 2 | 2 um | 0.953 | 10.26 % | 8.84 % (ff_m40) | 52.02 % (ff_125) | -7.26 dB | 45 mV |
| 4 | 12.0 / 8 | 2.84 / 2 | 2 um | 0.947 | 10.96 % | 9.48 % (ff_m40) | 52.20 % (ff_125) | -7.29 dB | 45 mV |
| 5 | 4.96 / 8 | 1.16 / 2 | 5 um | 0.935 | 9.43 % | 7.58 % (ff_m40) | 31.01 % (ff_125) | 2.44 dB | 91 mV |
| 6, hand-sized | 2.72 / 8 | 0.62 / 2 | 10 um | 0.912 | 10.19 % | 8.05 % (ff_m40) | 24.95 % (ff_125) | 8.11 dB | 139 mV |
| 7 | 2.72 / 8 | 0.64 / 2 | 10 um | 0.941 | 7.81 % | 6.32 % (ff_m40) | 23.40 % (ff_125) | 8.70 dB | 138 mV |
| 8 | 2.72 / 8 | 0.66 / 2 | 10 um | 0.971 | 5.43 % | 4.60 % (ff_m40) | 21.86 % (ff_125) | 9.33 dB | 137 mV |

Attempt 1 shows that the current split between M2 and M3 follows the finger width and not only W. With 3 um fingers in M2 and 1.4 um fingers in M3, I3/I2 was 0.76 at tt and 27 C for a W3/W2 of 0.93. From attempt 2 on, the fingers of M2 and M3 are kept within 10 % of each other, and I3/I2 then stays within 6 % of W3/W2 over the corners (0.898 to 0.966 for attempt 6's 0.912).

Attempt 2 repeats the plan's case (W3/W2 = 0.9 at L = 2 um) and gives 13.9 % to 16.9 % from -40 C to 27 C, close to the plan's 15 % to 17 %. Attempts 3 and 4 bring tt and 27 C to about 10 %. At L = 2 um, however, 25 um2 of gate makes the loads six squares wide, and the diode with its bulk on its drain then sits at V1 = 45 mV at ff and 125 C. That is only 1.3 thermal voltages of VDS, so gds2 reaches 0.6 gm2, the margin rises to 52 % and the stage loses gain (A1 below 0 dB). Note also that M8 of the output stage takes V1 as its gate voltage. Longer loads of the same area (attempts 5 and 6) raise V1 at the hot corners and narrow the spread. Attempt 6 has L = 10 um, which is the top of the model's range, and it was taken because it meets the 10 % target at tt and 27 C while it gives the best hot-corner gain and the smallest mismatch spread (below). This departs from the plan's L2 = L3 = 2 um. Attempt 4 is the best choice at L = 2 um, if that length is kept. Attempts 7 and 8 trade margin for gain at L = 10 um and are discussed under the gain row below.

## Results at the 15 corners

Command `python3 sizing/stage1_hand.py`, sizes blocks/ota_bulk.sizes.yaml, ngspice 45, at corners tt, ss, ff, sf and fs at -40, 27 and 125 C, commit e7d01cc. margin_op is the margin from the PSP operating point with gmb2, and the plan's formula is the one without gmb2 (see below).

| corner | margin_pct (AC) | margin_op | plan's formula | A1 (dB) | V1 (mV) | I1 (nA) | I2 (nA) | I3 (nA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 11.70 | 11.69 | -2.23 | 13.74 | 237.8 | 716.6 | 374.0 | 342.6 |
| tt_m40 | 11.64 | 11.64 | -1.51 | 13.06 | 268.7 | 719.6 | 376.1 | 343.5 |
| tt_125 | 14.23 | 14.22 | -0.16 | 13.63 | 187.6 | 718.0 | 375.2 | 344.2 |
| ss_27 | 12.58 | 12.58 | -1.61 | 13.00 | 272.7 | 714.2 | 375.8 | 338.5 |
| ss_m40 | 12.75 | 12.75 | -0.64 | 12.21 | 303.7 | 716.6 | 378.2 | 338.4 |
| ss_125 | 13.08 | 13.03 | -2.33 | 14.29 | 221.8 | 714.1 | 375.3 | 340.0 |
| ff_27 | 10.77 | 10.77 | -2.86 | 14.57 | 203.7 | 719.4 | 372.4 | 347.0 |
| ff_m40 | 10.46 | 10.46 | -2.45 | 14.06 | 234.3 | 723.0 | 374.0 | 349.0 |
| ff_125 | 20.55 | 20.54 | 8.77 | 10.19 | 155.5 | 730.2 | 379.4 | 352.5 |
| sf_27 | 12.14 | 12.14 | -1.92 | 13.52 | 255.4 | 717.4 | 376.0 | 341.5 |
| sf_m40 | 12.20 | 12.20 | -1.08 | 12.72 | 286.3 | 720.6 | 378.4 | 342.1 |
| sf_125 | 13.24 | 13.21 | -1.80 | 14.53 | 205.2 | 721.7 | 378.3 | 344.9 |
| fs_27 | 11.23 | 11.23 | -2.54 | 13.99 | 220.6 | 715.8 | 372.1 | 343.7 |
| fs_m40 | 11.06 | 11.05 | -1.98 | 13.44 | 251.4 | 718.8 | 373.8 | 345.0 |
| fs_125 | 16.67 | 16.65 | 3.39 | 11.90 | 170.6 | 716.0 | 373.0 | 344.4 |

The least margin is 10.46 % at ff_m40 and the greatest 20.55 % at ff_125, where A1 is least (10.19 dB). The script also prints gm2, gmb2, gm3, gmb3, gds1 to gds3 and gmb1 at every corner. I1 is 2 % to 4.3 % above the replica's 0.7 uA, because M1's drain sits at V1 and the replica's at VBP. The directly measured A1 agrees with gmb1 / Gdm to within 0.01 dB.

On the hand-sized stage, the deck was first run with the stage's devices typed into it. At commit 8af3f1f it instantiates xschem's netlist instead, and the same command printed this table again digit for digit, at all 15 corners and for every figure of the script. So did `python3 sizing/output_gain.py`, and the attempts 1 to 8 with `--sizes sizing/attempts/attemptN.sizes.yaml` print what they printed at c12c707, the commit before.

## Mismatch

Command `python3 sizing/stage1_mismatch.py --corners all` at commit e7d01cc. It runs 40 samples with the kit's mismatch sections (mos_tt_mismatch and so on, `.option seed=1` to `40`) at every corner, with the bench replica held out of the samples (mm_ok=0). The seed must be given as a netlist option, because `set rndseed` in .spiceinit did not repeat a sample here. The kit's mismatch models take their random draws in netlist order, so a sample depends on the order of the devices as well as on the seed. The schematic places them in name order (M1A, M1B, M2A, M2B, M3A1 to M3A4, M3B1 to M3B4), the order of the deck that typed the devices out before the deck took xschem's netlist, and so the samples are the same. Beside it, the script gives a Pelgrom estimate from the load thresholds alone, with 3.9 mV um for sg13_lv_nmos:

    sigma(margin_pct) = (100 - margin_pct) (gm2/I2) sqrt(s2^2 + s3^2) / sqrt(2)

where s2 and s3 are the threshold sigmas of M2 and of one whole side of M3, and 1 - margin_pct/100 stands for (gm3 + gmb3) over the positive conductance. The margin averages the two sides, which gives the sqrt(2).

| corner | nominal | mean of 40 | sigma of 40 | least of 40 | mean - 3 sigma | Pelgrom sigma |
|---|---|---|---|---|---|---|
| tt_27 | 11.70 | 11.74 | 0.75 | 10.24 | 9.47 | 1.12 |
| tt_m40 | 11.64 | 11.69 | 0.94 | 9.89 | 8.88 | 1.38 |
| tt_125 | 14.23 | 14.26 | 0.51 | 13.31 | 12.74 | 0.80 |
| ss_27 | 12.58 | 12.62 | 0.73 | 11.16 | 10.44 | 1.09 |
| ss_m40 | 12.75 | 12.80 | 0.90 | 11.06 | 10.09 | 1.34 |
| ss_125 | 13.08 | 13.11 | 0.53 | 11.99 | 11.52 | 0.81 |
| ff_27 | 10.77 | 10.81 | 0.78 | 9.28 | 8.47 | 1.14 |
| ff_m40 | 10.46 | 10.51 | 0.98 | 8.66 | 7.58 | 1.42 |
| ff_125 | 20.55 | 20.57 | 0.43 | 19.92 | 19.29 | 0.73 |
| sf_27 | 12.14 | 12.18 | 0.74 | 10.70 | 9.96 | 1.10 |
| sf_m40 | 12.20 | 12.25 | 0.92 | 10.48 | 9.49 | 1.36 |
| sf_125 | 13.24 | 13.27 | 0.52 | 12.20 | 11.70 | 0.81 |
| fs_27 | 11.23 | 11.27 | 0.77 | 9.76 | 8.97 | 1.13 |
| fs_m40 | 11.06 | 11.10 | 0.96 | 9.28 | 8.23 | 1.40 |
| fs_125 | 16.67 | 16.69 | 0.48 | 15.93 | 15.26 | 0.78 |

Every sample at every corner is above the 2 % floor, and mean - 3 sigma is at least 7.58 % (ff_m40). The Pelgrom estimate is 45 % to 70 % above the sampled sigma at these sizes (30 % to 50 % on the hand-sized stage). On the hand-sized stage's footing, with the L = 2 um loads of attempt 4 (same command with `--sizes sizing/attempts/attempt4.sizes.yaml`), the loads run at gm/ID = 29 to 37 at 27 C and -40 C, sigma there is 2.1 % to 2.8 % and mean - 3 sigma falls to 0.75 % at ff_m40, so attempt 4 would need about 12 % at tt and 27 C to hold 2 % at 3 sigma.

## G1 with and without gmb2

The plan's formula G1 = gm2 + gds1 + gds2 + gds3 - gm3 - gmb3, over gm2 + gds1 + gds2 + gds3, leaves out gmb2, although M2's bulk is on its drain and so moves with V1. With the committed sizes it gives -2.23 % at tt_27, -0.64 % at ss_m40 and 8.77 % at ff_125, where the AC run gives 11.70 %, 12.75 % and 20.55 %. The formula with gmb2 agrees with the AC run to within 0.05 percentage points at all 15 corners, and the plan's formula misses by 12 to 15 points and calls a healthy stage a latch at 13 of them. At the plan's own point (attempt 2, W3/W2 = 0.90 at L = 2 um, tt 27 C) the AC run gives 15.75 %, the formula with gmb2 15.75 % and the plan's formula 2.99 %. gmb/gm of the loads is 0.16 there. tests/test_stage1_hand.py holds the formula with gmb2 to the AC figure within 2 % at tt_27, ss_m40 and ff_125, and checks that the plan's formula misses by more than 10 points at tt_27.

## Gain and margin together

This study was made on the hand-sized stage, before the output stage was designed, and its figures are those of that stage. The gain row asks for 55 dB at every corner, and A1 is least at ff_125, where the margin is greatest. `python3 sizing/output_gain.py` (commit 9ae881a) runs the first stage at all corners and then one deck (sizing/output_gain.spice) at ff_125 with an sg13_lv_nmos and an sg13_lv_pmos of W = 10 um, biased at 2.5 uA and |VDS| = 0.6 V, at L = 1, 2, 5 and 10 um. A2 is taken both in the plan's short form (1 + k)/2 gm8/gds8 and as (gm8 + k gm7) / (gds7 + gds8) with both devices, at k = 3.

| L (um) | nMOS gm/ID | nMOS gm/gds (dB) | pMOS gm/ID | pMOS gm/gds (dB) | A2 short form (dB) | A2 with both devices (dB) |
|---|---|---|---|---|---|---|
| 1 | 19.2 | 30.13 | 15.2 | 48.95 | 36.15 | 39.95 |
| 2 | 16.7 | 31.59 | 12.4 | 50.34 | 37.61 | 41.04 |
| 5 | 13.0 | 33.80 | 8.8 | 52.31 | 39.83 | 42.76 |
| 10 | 10.4 | 35.55 | 6.5 | 53.48 | 41.57 | 44.11 |

The nMOS figures are within 0.5 dB of the plan's 29.8, 31.8, 34.2 and 36.0 dB. With the hand-sized first stage, the A2 needed for 55 dB is 55 dB - A1, which is 38.2 dB to 42.3 dB at 13 corners, 44.2 dB at fs_125 and 46.9 dB at ff_125. The best output stage of this kind (L7 = L8 = 10 um) gives 44.1 dB at ff_125, which is 2.8 dB short, and L8 = 2 um gives 41.0 dB, which is 5.9 dB short. With the L = 2 um loads of attempt 4, A1 at ff_125 is -7.3 dB, A2 would need 62.3 dB and the shortfall is 18.2 dB. The plan's A1 of about 12 at a 10 % margin does not hold at these currents either. At 10 % we get A1 = 2.9 (attempt 4) and 5.7 (attempt 6), because gmb1 is only 0.3 to 0.6 of the loads' positive conductance.

On the margin side, the hand-sized stage held mean - 3 sigma above 2 % at every corner with 2.75 points to spare, so the margin row could take a little more W3/W2, but that buys little gain. The hot corner's margin is set by gds2 and not by W3/W2. Attempt 7 lowers the least margin to 6.32 % (mean - 3 sigma 2.96 % at ff_m40 over 40 samples) and lifts A1 at ff_125 by only 0.6 dB, and attempt 8 lowers it to 4.60 % (mean - 3 sigma 1.17 %, below the floor) for 1.2 dB. Both also miss the 10 % target at tt and 27 C, so the hand-sized stage stayed at attempt 6.

So a first stage and an output stage of the plan's kind cannot meet both rows at ff_125 with the plan's figures. Either of these changes would close the gap:

- A cascode on M8. gds8 is 12 times gds7 at L = 10 um (0.43 uS against 0.035 uS), so the nMOS sets A2. A cascode that cuts gds8 to the size of gds7 gives about 60 dB by the same formula. Its headroom at 1.2 V and the swing rows were not simulated.
- A cross-forward gain k of 4.7 instead of 3, with L7 = L8 = 10 um. This makes A2 equal to the 46.9 dB needed, with no margin.

Both assume the L = 10 um loads of attempt 6. At L = 2 um the shortfall is 18 dB, which no output stage of this kind can close. A longer L8 alone cannot close it either, because 10 um is the longest length in the model's range and already gives the 44.1 dB above.

## The stage1 bench after extraction

benches/ota_bulk/stage1.spice is the bench that signoff runs on the extracted stage (Magic, "rc"), listed as [[bench]] `stage1` in signoff/ota_bulk.toml. It holds the rows stage1_margin and stage1_hysteresis. The inputs sit at 0.9 V, and VBP comes from a replica of M1 (an sg13_lv_pmos of M1's size with its bulk at 0.9 V, fed by 0.7 uA and kept out of the mismatch samples), which stands in for the bias generator until that is built.

An inductor of 1e15 H from V1P to V1N is the servo. It integrates V1P - V1N, so the split is held at zero at DC even when G1 is negative or a sample is far off balance, and its loop rolls off at 1 / (2 pi L Gdm), far below 1 mHz. At 1 Hz its admittance is purely imaginary, so the real parts of the differential and common-mode conductances, Gdm and Gcm, are the stage's own, and the bench prints margin_pct = 200 Gdm / (Gdm + Gcm). A series resistor then opens the servo, and a differential current from V1N into V1P is swept from -300 nA to +300 nA in 2 nA steps and back. hysteresis_mv is the largest difference of V1P - V1N between the two sweeps at the same current. The sweeps run at reltol = 1e-6, because at the default tolerance a healthy stage reads about 0.2 mV. The bench also prints gdm_us, gcm_us and split_open_v, the open-loop split at zero sweep current.

| row | limit | worst on the extracted stage | where |
|---|---|---|---|
| stage1_margin | at least 2 % in each of 40 samples at every corner | 7.68 % | ff_m40, sample 19 |
| stage1_hysteresis | at most 1 mV at every corner | 0.38 uV | ss_m40 |

Both rows are met. The figures come from `signoff run signoff/ota_bulk.toml` on the views of commit c625334, whose stage is that of e7d01cc. On the hand-sized stage (commit 8c9e6e7) the least sample was 5.63 % at ff_m40 and the greatest hysteresis 0.27 uV. The table below is formed from that run's build/signoff/ota_bulk/spec/values.csv and the nominal run of each corner. Seeds 1 to 40 are signoff's.

| corner | nominal (%) | mean of 40 (%) | sigma (%) | least of 40 (%), sample | mean - 3 sigma (%) | hysteresis (uV) |
|---|---|---|---|---|---|---|
| tt_27 | 11.69 | 11.79 | 0.97 | 9.38 (19) | 8.88 | 0.20 |
| tt_m40 | 11.63 | 11.75 | 1.17 | 8.86 (19) | 8.24 | 0.21 |
| tt_125 | 14.23 | 14.30 | 0.70 | 12.57 (19) | 12.21 | 0.08 |
| ss_27 | 12.58 | 12.68 | 0.97 | 10.26 (19) | 9.77 | 0.20 |
| ss_m40 | 12.75 | 12.86 | 1.16 | 9.97 (19) | 9.38 | 0.38 |
| ss_125 | 13.08 | 13.16 | 0.74 | 11.30 (19) | 10.93 | 0.15 |
| ff_27 | 10.77 | 10.87 | 0.97 | 8.47 (19) | 7.95 | 0.23 |
| ff_m40 | 10.45 | 10.57 | 1.18 | 7.68 (19) | 7.03 | 0.16 |
| ff_125 | 20.56 | 20.60 | 0.57 | 19.21 (19) | 18.90 | 0.02 |
| sf_27 | 12.13 | 12.23 | 0.97 | 9.82 (19) | 9.33 | 0.27 |
| sf_m40 | 12.19 | 12.31 | 1.16 | 9.42 (19) | 8.82 | 0.35 |
| sf_125 | 13.24 | 13.31 | 0.73 | 11.50 (19) | 11.13 | 0.09 |
| fs_27 | 11.23 | 11.33 | 0.97 | 8.92 (19) | 8.41 | 0.20 |
| fs_m40 | 11.05 | 11.17 | 1.18 | 8.27 (19) | 7.64 | 0.17 |
| fs_125 | 16.67 | 16.73 | 0.64 | 15.14 (19) | 14.80 | 0.03 |

The nominal margins after extraction lie within 0.02 points of the hand run on the schematic above, so the wiring does not move the balance. The samples are signoff's own draws, not those of sizing/stage1_mismatch.py (the draws follow the order of the devices in the netlist, which extraction changes), and their spread is a little wider than the hand run's (sigma 0.57 to 1.18 points against 0.43 to 0.98). The least sample is 7.68 % against 8.66 % there, so mean - 3 sigma stays above 7 % at every corner. On the hand-sized stage the open-loop split of the samples reached 46 mV at fs_m40 (sigma 19 mV), which is why the bench must not judge a latch by the split.

tests/test_stage1_bench.py runs the same deck with ngspice on xschem's netlist of the stage and on copies of it (analogsizer.ngspice.run_bench puts the corner, the cell and the deck together as signoff does):

| case | what is held |
|---|---|
| committed stage, tt and 27 C | margin_pct against G1 / (gm2 + gmb2 + gds1 + gds2 + gds3) from the PSP operating point at the bench's own bias, within 10 % |
| M3 units at 0.75 um, tt and -40 C | G1 from the operating point is negative, margin_pct is negative (-5.9 %) and hysteresis_mv is above 1 mV (378 mV, twice the latched split) |
| offset current of +40 nA and -40 nA | the open-loop split exceeds 50 mV in the current's sense, and margin_pct stays within 1 % of the run without it |
| missing deck or netlist, a netlist without the cell, a device of no kit, a failed sweep | the run raises and no figure is read |

With the M3 units at 0.70 um the margin at tt and -40 C is +0.26 % and the sweep shows no hysteresis (0.1 uV), while at 0.71 um the margin is -0.98 % and the stage latches 112 mV off balance (hysteresis 223 mV). So with M2's bulk on its drain we saw no second stable state at a small positive margin. The 2 % floor of the margin row is what guards the stage there.

## Layout check

`make check-layout` reads every GDS in build/gds and runs our own check on each top cell (analogsizer/layout_check.py). Its table names what a block must hold. For ota_bulk_stage1 these are the pairs M1, M2 and M3 and two guard rings, one round the input pair and one round the nMOS group. Devices are found by their cell names (M1A_1, M3B_4), and the rest is judged on the drawn geometry.

| check | fails when |
|---|---|
| dummies | the Activ island at either end of a device does not hold exactly one gate of the device's length, with the real fingers between |
| common centroid | the area centroids of the real channels of the A and the B devices of a pair lie more than 10 nm apart |
| guard ring | no closed loop of tap diffusion under a closed Metal1 loop holds every device of the group in its hole, or the loop also holds a device of another group |

The twin cells hold no pair and are reported as having nothing to check. The committed stage passes with centroids 0 nm apart, and a copy with one unit of M3 a side (the quarter-width fault) fails it, with the centroids of M3A and M3B 88.7 um apart. The planted faults tests/faults/no_guard_ring.patch and tests/faults/no_dummies.patch are [[fault]] entries in signoff/ota_bulk.toml. Their build runs the GDS writer alone and `make check-layout` must fail with the check's own message, which `signoff run` confirms for both. The check does not look at the ring's contacts or its net, does not compare the W, L or finger count of A and B, and sees only devices placed directly in the top cell.
