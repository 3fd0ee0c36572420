# The bulk-driven OTA

The block is the pseudo-differential bulk-driven OTA of the reference chapter (Pseudo-Differential Bulk-Driven OTA with Enhanced DC-gain, sections 4.2.1 to 4.2.5), mirrored for SG13G2's p-substrate. A pMOS pair takes the input on its n-wells, diode loads and a cross-coupled nMOS pair set the first-stage gain, a cross-forward stage drives a class-AB output stage with a self-cascode pull-down, Miller capacitors compensate it, and a CMFB amplifier and a bias generator complete it. The specification is signoff/ota_bulk.limits.toml.

The whole block is drawn as a schematic, xschem/ota_bulk.sch, which instantiates the first stage ota_bulk_stage1 (doc/ota_bulk_stage1.md) as a subcircuit. Only the first stage has a layout so far, so signoff holds the whole block to each row on its schematic, as the item ROW/schematic, and the row itself stays on signoff/pending until the layout is drawn.

## Ports

| port | direction | nominal | notes |
|---|---|---|---|
| VDD | supply | 1.2 V | |
| VSS | supply | 0 V | also the substrate |
| VINP, VINN | input | 0.9 V common mode | the n-wells of M1A and M1B, common mode held at VREFIN, since the pair's current follows their difference |
| VOUTP, VOUTN | output | 0.6 V common mode | 2 pF on each in every bench |
| VREF | input | 0.6 V | output common-mode target |
| VREFIN | input | 0.9 V | bulk of the bias replica MT1, and of MT5 and MC5. It carries the forward current of these wells, which rises steeply when hot, so it needs a low-impedance source |
| CMFB_OUT | output | near V1 | output of the CMFB amplifier |
| CMFB_IN | input | | gates of M10A and M10B only; joined to CMFB_OUT in every bench that does not break that loop |
| IBIAS | input | 0.5 uA sunk | reference current, fed from VDD in the benches and so counted in the supply current |

VOUTP follows VINP. A rise of VINP raises M1A's threshold, so V1P falls and M8A, M9A and M6B's mirror path all let VOUTP rise. The closed-loop benches therefore return VOUTP to VINN and VOUTN to VINP, each through a 0.3 V shift.

## How it works

The schematic is typed out by xschem/draw_ota_bulk.py, every terminal labelled with its net, and the sizes are written in from blocks/ota_bulk.sizes.yaml by `analogsizer schematic`. Each entry of the sizes file names the cell that draws it, so the stage's devices go to ota_bulk_stage1.sch and the rest to ota_bulk.sch.

**Cross-forward stage.** M6A and M6B are substrate sg13_lv_nmos of M8's length (2 um), gated by V1P and V1N, so their current follows the self-cascode over process and temperature. Each VF node is loaded by a diode-connected pMOS M4 and by M5, whose gate sits on the other VF node. The differential conductance of a VF node is gm4 + gds4 + gds5 + gds6 - gm5, about gm4 (1 - W5/W4) with W5/W4 = 0.7, and the common-mode conductance is about gm4 + gm5. So the cross-forward gain from V1 to VF is k = gm6 / (gm4 + gds4 + gds5 + gds6 - gm5), which the hand run measures at 4.8 (ss_125) to 6.1 (ff_m40). M7A takes VFP, which M6B drives, so M7A and M8A both pull VOUTP the same way when V1P moves.

The VF pole is the VF conductance over the gates of M7, M4 and M5 (about 138 fF at tt and 27 C). It sits at 1.67 MHz (sf_m40) to 2.11 MHz (fs_125), 2.3 to 4 times the unity-gain frequency, because M7 is kept at L = 1 um.

**Output stage.** Per side, M7 (19.92/1 um) sources the output current, a mirror of M4 at W7/(W4 + W5) = 5.7 times M6's current by width (5.4 times as simulated at tt and 27 C). M8 (7.94/2 um) and M9 (79.4/2 um) form the self-cascode, both on V1, and M10 (4.76/2 um) sits beside M8 under M9, gated by CMFB_IN. M9 carries the whole pull-down current, so M10's share is M10's current over M9's. The output gain is A2 = (gm of the self-cascode + k gm7) / gout. At tt and 27 C that gives gout of about 0.33 uS, twice gds7 (0.15 uS), where M9 alone would leave 1.7 uS.

**Miller capacitors.** CCA and CCB are cap_cmim of 26 by 26 um, 1.02 pF at the typical corner, 1.12 pF with ss and 0.92 pF with ff. The top plate is on V1 and the bottom plate on the output, so the bottom plate's parasitic lands on the low-impedance node. The unity-gain frequency is about gmb1 / (2 pi Cc).

**CMFB.** MC1 and MC2 (VOUTP, VOUTN) and MC3 (VREF, twice their width) are a pMOS pair on the tail MC5, with their bulks on the tail node. MC3's current flows into MC4, a copy of M2 at L = 10 um with its bulk on its drain, carrying twice M2's current in twice M2's width. So when the output common mode equals VREF, CMFB_OUT sits at V1, and M10 on CMFB_IN carries W10/W8 of M8's current at every corner, which is the share that the output stage needs within the tracking error of M6. The CMFB's own gain is only gm3 / (2 (gm4 + gmb4)), about 0.66, and its output pole is far above the common-mode crossover. The common-mode loop also closes through the feedback network, because the input common mode sits 0.3 V above the output's and moves M1's current through its bulk. The cmloop bench measures both together.

A first draft, run only as a scratch deck that is not kept, had an ordinary nMOS diode at the CMFB's output. Its balanced level did not follow V1, so the output common mode drifted with temperature, and the input common mode and M1's current drifted with it.

**Bias generator.** MT1 is a copy of M1 (19.28/2 um, 4 fingers) with its bulk on VREFIN, its drain on the diode MT4 (node VBN, near V1 in voltage, so MT1 sees M1's drain-source voltage within 0.15 V). MT2 mirrors MT4 and must sink exactly IBIAS. The IBIAS node is the loop's comparison node, and it drives MT3, which pulls VBP down against the diode MT5. A rise of VBP cuts MT1's current, VBN falls, MT2 sinks less, the IBIAS node rises and MT3 pulls VBP back. In balance MT1 carries IBIAS times W4/W2 = 0.7 uA, so M1A and M1B carry about 0.7 uA when the input common mode equals VREFIN. The IBIAS node is the dominant pole of that loop, so CT (cap_cmim, 22.01 by 22.01 um, 0.73 pF) sits on it, and MT3 is kept at the kit's least width (0.15/10 um) to lower its gain. While IBIAS flows, MT2 can only balance it once MT1 conducts, and until then the IBIAS node rises and MT3 pulls VBP down, so there is no state at zero current. Without IBIAS the loop does have one: with iref at 0 the power-up bench leaves the block at 0.05 to 1.6 uA (leakage) at every corner. The reference current is what starts the block, and the power-up bench shows that it does when IBIAS comes up with VDD.

## Sizes

The committed sizes in blocks/ota_bulk.sizes.yaml are written by `analogsizer size blocks/ota_bulk.yaml` (doc/size.md), from the start values of the description blocks/ota_bulk.yaml, and CI fails if a fresh run of that command on its own tables writes anything else. The start values keep the currents and ratios of the earlier hand-sized file (below) with three changes. M2 is drawn in four fingers and M3 in one-finger units, which shortens the first stage's rows of 10 um devices and brings the layout estimate under the area row. M7 carries 2.4 uA instead of 2.61 uA, which keeps the supply current inside its guard at ff_125. M10 takes 38 % of M7's current at tt and 27 C instead of 33 %, so that its share less 3 sigma and a 2-point allowance for the samples' mean keeps 6 points over our own row at ss_m40. M6, M7 and M8 are sized at the gate voltages that V1 and VF give them, so their currents at tt and 27 C are those of the description. The operating point is from `python3 sizing/ota_bulk_hand.py` at commit e7d01cc, at tt and 27 C.

| device | model | W/L (um) | fingers | role | ID at tt, 27 C (nA) | gm/ID |
|---|---|---|---|---|---|---|
| M1A, M1B | sg13_lv_pmos | 19.28/2 | 4 | bulk-driven input pair | 676 | 25.2 |
| M2A, M2B | sg13_lv_nmos | 2.64/10 | 4 | diode loads, bulk on drain | 353 | 16.5 |
| M3A, M3B | sg13_lv_nmos | 4 units of 0.6/10 | 1 each | cross-coupled pair | 323 | 16.5 |
| M4A, M4B | sg13_lv_pmos | 2.04/1 | 1 | cross-forward diodes | 253 | 22.6 |
| M5A, M5B | sg13_lv_pmos | 1.43/1 | 1 | cross-forward cross-connected | 184 | 22.6 |
| M6A, M6B | sg13_lv_nmos | 1.76/2 | 1 | cross-forward on V1 | 437 | 22.2 |
| M7A, M7B | sg13_lv_pmos | 19.92/1 | 4 | output pull-up | 2352 | 22.9 |
| M8A, M8B | sg13_lv_nmos | 7.94/2 | 2 | self-cascode, bottom | 1437 | 22.4 |
| M9A, M9B | sg13_lv_nmos | 79.4/2 | 20 | self-cascode, top | 2352 | 30.1 |
| M10A, M10B | sg13_lv_nmos | 4.76/2 | 1 | CMFB pull-down beside M8 | 915 | 22.1 |
| CCA, CCB | cap_cmim | 26 by 26 | | Miller capacitors, 1.02 pF | | |
| MC1, MC2 | sg13_lv_pmos | 9.64/2 | 2 | CMFB inputs on VOUTP, VOUTN | 323 | 25.8 |
| MC3 | sg13_lv_pmos | 19.28/2 | 4 | CMFB input on VREF | 697 | 25.4 |
| MC4 | sg13_lv_nmos | 5.28/10 | 8 | CMFB output diode, bulk on drain | 697 | 16.6 |
| MC5 | sg13_lv_pmos | 38.56/2 | 8 | CMFB tail, bulk on VREFIN | 1343 | 24.8 |
| MT1 | sg13_lv_pmos | 19.28/2 | 4 | replica of M1, bulk on VREFIN | 686 | 25.0 |
| MT2 | sg13_lv_nmos | 1/10 | 1 | sinks IBIAS | 500 | 10.5 |
| MT3 | sg13_lv_nmos | 0.15/10 | 1 | pulls VBP down | 336 | 5.3 |
| MT4 | sg13_lv_nmos | 1.4/10 | 1 | diode at VBN | 686 | 10.5 |
| MT5 | sg13_lv_pmos | 9.64/2 | 2 | diode at VBP, bulk on VREFIN | 336 | 24.8 |
| CT | cap_cmim | 22.01 by 22.01 | | bias loop compensation, 0.73 pF | | |

The supply current at tt and 27 C is 9.79 uA: 1.52 uA in the bias generator with IBIAS, 1.35 uA in the input pair, 0.87 uA in the cross-forward stage, 4.70 uA in the output stage and 1.34 uA in the CMFB.

## Benches

The benches are plain ngspice decks in benches/ota_bulk/, each with a title line. signoff supplies the corner's model sections, the temperature, the mismatch seed, {vdd} and the cell ota_bulk. Each loads both outputs with 2 pF, feeds IBIAS with 0.5 uA from VDD, puts VREF at vdd/2 and VREFIN at 0.75 vdd, and joins CMFB_OUT to CMFB_IN unless it breaks that loop.

| bench | method | figures |
|---|---|---|
| loop | Unity feedback through the shared network (VOUTP to VINN and VOUTN to VINP, each through +0.3 V). Each path is broken at its input end by a series voltage source and a shunt current source, both driven in antiphase, so the common-mode loop is left alone. Middlebrook's double injection gives T = (Tv Ti - 1) / (Tv + Ti + 2). | dc_gain_db (at 1 Hz), ugf_khz, phase_margin_deg = 180 + phase of T at the crossover |
| cmloop | The same probe, single-ended, between CMFB_OUT and CMFB_IN, with the differential loop closed. | dc_gain_db, ugf_khz, phase_margin_deg |
| op | Operating point at unity feedback. | supply_ua, cm_error_mv, vout_cm_v, vin_cm_v, and m10_share_pct printed once for each side, so that signoff judges both |
| offset | Operating point at unity feedback. The loop puts on the inputs what balances the block, to within the loop gain. | vos_mv = V(VINP) - V(VINN) |
| biasloop | A command bench (biasloop.py). It copies the cell's netlist with MT3's gate on an extra port G3, found by its terminals (drain VBP, gate IBIAS) so that an extracted netlist works too, and puts the probe between the IBIAS node and G3 with the block at unity feedback and every real load on VBP and VBN. Middlebrook's double injection, as in the loop bench. | dc_gain_db, ugf_khz, phase_margin_deg |
| powerup | VDD ramps from 0 V at 1 us to full VDD at 11 us, with VREF, VREFIN, the feedback shifts and IBIAS following their fractions of VDD, at unity feedback. The operating point at full VDD comes first; the transient starts with every node at 0 V and is read at 30 us. | deviation_mv of VBP, VBN, VOUTP and VOUTN from the operating point, each printed; block_ua, the block's own supply current with IBIAS left out |
| loop_isolbox | The loop bench with a capacitor from V1P and one from V1N to VDD for the p-well to NBL junctions of the drawn first stage, 1461.2 fF each: six wells on each net, 1216.7 um2 and 670.3 um, at the kit's isolbox figures at zero bias, which benches/ota_bulk/isolbox_wells.py reads from build/gds/ota_bulk_stage1.gds. | dc_gain_db, ugf_khz, phase_margin_deg |
| cmrr | Open at AC and closed at DC: the feedback network closes through 1 GH inductors and 1 F capacitors take the inputs over. Differential gain over the gain from the input common mode to the output common mode, at 10 Hz. Mismatch is left out, and it is what carries the input common mode into the differential output. | cmrr_db |
| psrr | As cmrr, with the AC on the VDD source only (VREF, VREFIN and IBIAS come from outside the block). Differential gain over the gain from VDD to the output common mode, at 10 Hz, where the differential gain is within 0.04 dB of its DC value. Mismatch is left out, and it is what carries VDD into the differential output. | psrr_db |
| noise | As cmrr, with one differential source driving both inputs through noiseless VCVSs. .noise of V(VOUTP, VOUTN) referred to that source; the bench integrates the input-referred density itself, because ngspice's own total overstates the band above the dominant pole by about 6 % of the power at 40 points a decade. | vn_1k_nv, vn_int_uv (1 Hz to 1 MHz), vn_int_ugf_uv (1 Hz to the crossover of the same deck's gain), vn_100k_nv |
| settle | A 0.4 V differential step at 1 us, in antiphase in the two feedback paths. The settling time runs to the last time the differential output is more than 4 mV from its final value; a response still outside that band at 10 us, or last leaving it after 7.5 us, prints no figure. | t_settle_us |
| swing | Open loop: the inputs at 0.9 V with a differential source swept from -3 to +3 mV in 1 uV steps. CMFB_IN is held at its balanced level for the sweep, because with the CMFB closed its pMOS pair follows the lower output and holds it near VREF, and the low level would be the CMFB's. The first stage moves about 2 mV between the two levels, so the transfer is the output stage's. | high_headroom_mv (VDD minus the upper level where dVOUTP/dVD falls to half its peak), low_headroom_mv (the lower level) |
| dcsweep | The loop bench's probe at DC (AC at 1 Hz) while the feedback shift steps out from 0.3 V on each side: 50 mV steps while the gain is over 65 dB, 25 mV below that, then back to the last point that held and on in 5 mV steps. The input common mode is read at each point, because the output common mode does not stay at VREF. A range that reaches 1.2 V (or 0 V) prints that end and icm_high_at_end = 1. | icm_low_v, icm_high_v, the edges of the range around 0.9 V where the gain is at least 55 dB |

The op bench reads M9's and M10's currents by device name (`@n.xdut.xm10a.nsg13_lv_nmos[ids]`), which signoff keeps only in a schematic run. It must read them another way before the layout lands, and signoff/pending says so. The powerup, loop_isolbox and swing benches reach inner nets (xdut.vbp, xdut.vbn, xdut.v1p, xdut.v1n, xdut.x1.v1p) by name, and biasloop finds MT3 by the nets VBP and IBIAS, so the layout must keep those nets labelled. A misspelt inner node becomes a new floating node, which ngspice refuses as a singular matrix, so such a run fails rather than reading a figure.

The hand run, sizing/ota_bulk_hand.py, runs the three benches with ngspice on xschem's netlist build/netlist/ota_bulk.spice (`make netlists`) at the 15 corners, four at a time, and sizing/ota_bulk_hand.spice for the operating point of every transistor and the stage gains A1, A2 and k, which it measures with a differential AC drive in the feedback network. It prints one table, then the worst figure of each row that the benches give, with the limit and "met" or "not met", and then the operating point of each device (ID, gm, gmb, gds, gm/ID, VGS, VDS, PSP's vdss and the gate capacitance with overlaps). With `--sizes FILE` it writes that file's sizes into both schematics under its build folder and netlists them with xschem first. The hand run also gives the sigma of the input offset from the plan's Pelgrom sum over M1, M2 and M3 (each side's gm over gmb1 times the kit's threshold sigma for its area, 2.2 mV um for the pMOS and 3.9 mV um for the nMOS). sizing/ota_bulk_bias_loop.py runs the biasloop bench's probe on a copy of the same netlist and prints its phase margin at every corner.

## Results at the 15 corners

Command `python3 sizing/ota_bulk_hand.py`, committed sizes, ngspice 45, commit e7d01cc.

| corner | gain (dB) | UGF (kHz) | PM (deg) | CM PM (deg) | CM UGF (kHz) | supply (uA) | CM error (mV) | input CM (V) | M10 share (%) | A1 (dB) | A2 (dB) | k | VF pole (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 73.44 | 600.7 | 85.51 | 84.05 | 787.8 | 9.79 | 3.13 | 0.903 | 38.90 | 13.52 | 59.92 | 5.37 | 1944 |
| tt_m40 | 75.31 | 700.4 | 84.54 | 92.59 | 721.5 | 8.06 | 0.08 | 0.900 | 37.23 | 12.97 | 62.33 | 5.67 | 1786 |
| tt_125 | 66.45 | 543.3 | 85.73 | 79.34 | 759.1 | 12.41 | 5.98 | 0.906 | 39.41 | 12.95 | 56.98 | 4.88 | 2046 |
| ss_27 | 73.05 | 562.4 | 85.32 | 89.45 | 668.0 | 9.17 | 2.27 | 0.898 | 36.05 | 12.98 | 60.07 | 5.21 | 1867 |
| ss_m40 | 74.94 | 664.5 | 84.02 | 98.89 | 553.6 | 7.57 | 5.91 | 0.894 | 32.95 | 12.27 | 62.67 | 5.44 | 1693 |
| ss_125 | 67.21 | 500.1 | 85.78 | 83.09 | 687.4 | 11.67 | 1.18 | 0.901 | 37.63 | 14.13 | 56.97 | 4.79 | 1982 |
| ff_27 | 73.79 | 654.3 | 85.52 | 80.27 | 876.4 | 10.29 | 6.92 | 0.907 | 40.81 | 13.69 | 60.10 | 5.63 | 1972 |
| ff_m40 | 76.11 | 754.4 | 84.78 | 87.73 | 849.2 | 8.47 | 3.94 | 0.904 | 40.03 | 13.65 | 62.46 | 6.05 | 1817 |
| ff_125 | 62.44 | 599.6 | 85.51 | 77.97 | 805.7 | 13.13 | 9.31 | 0.909 | 40.54 | 8.38 | 57.15 | 5.01 | 2102 |
| sf_27 | 73.77 | 623.2 | 85.21 | 86.72 | 738.4 | 9.51 | 0.35 | 0.900 | 37.22 | 13.42 | 60.36 | 5.46 | 1845 |
| sf_m40 | 75.72 | 730.1 | 84.09 | 95.83 | 645.3 | 7.85 | 4.21 | 0.896 | 34.48 | 12.72 | 63.00 | 5.83 | 1666 |
| sf_125 | 67.43 | 564.4 | 85.48 | 81.71 | 729.8 | 12.06 | 3.32 | 0.903 | 38.51 | 14.17 | 57.21 | 4.92 | 1971 |
| fs_27 | 73.23 | 582.6 | 85.74 | 81.98 | 822.7 | 10.00 | 5.87 | 0.906 | 40.15 | 13.58 | 59.66 | 5.34 | 2022 |
| fs_m40 | 75.17 | 677.2 | 84.88 | 90.18 | 774.9 | 8.21 | 3.15 | 0.903 | 39.26 | 13.26 | 61.92 | 5.60 | 1882 |
| fs_125 | 64.53 | 525.2 | 85.93 | 77.70 | 778.1 | 12.71 | 8.01 | 0.908 | 40.03 | 10.76 | 56.86 | 4.89 | 2112 |

The two sides read the same M10 share in the nominal runs. The common-mode loop's DC gain is only 5.4 to 8.2 dB, because the feedback network closes a second common-mode loop through the input pair's bulks, and the output common mode still sits within 9.3 mV of VREF.

## Rows on the schematic

`signoff run signoff/ota_bulk.toml` on the views of commit c625334, whose sizes are those of e7d01cc (only the first line of the sizes file differs), and the hand run at e7d01cc.

| row | limit | worst on the schematic | corner | margin of the hand-sized file |
|---|---|---|---|---|
| dc_gain | min 55 dB | 62.44 dB | ff_125 | 60.91 dB at ff_125 |
| unity_gain_frequency | min 400 kHz | 500.1 kHz | ss_125 | 507.5 kHz at ss_125 |
| phase_margin | min 50 deg | 84.02 deg | ss_m40 | 83.89 deg at ff_m40 |
| cmfb_phase_margin | min 50 deg | 77.70 deg | fs_125 | 75.95 deg at tt_125 |
| supply_current | max 15 uA | 13.13 uA | ff_125 | 13.40 uA at ss_125 |
| offset | mean +- 3 sigma of 40 samples within +-20 mV at every corner | -7.73 to +8.08 mV | fs_m40 | -10.44 to +10.47 mV at fs_m40 |
| stage1_margin (after extraction) | min 2 % in 40 samples at every corner | 7.68 % | ff_m40, sample 19 | 5.63 % at ff_m40 |
| stage1_hysteresis (after extraction) | max 1 mV | 0.00038 mV | ss_m40 | 0.00027 mV |
| m10_share (own row) | min 10 % in 40 samples at every corner, each side | 22.06 % | ss_m40, sample 26 | 14.11 % at ss_m40 |
| bias_loop_phase_margin (own row) | min 50 deg | 62.41 deg | ff_m40 | 61.89 deg at ff_m40 |
| powerup_deviation (own row) | max 10 mV, each of VBP, VBN, VOUTP and VOUTN | 0.265 mV | ff_m40 | 0.0010 mV at tt_m40 |
| powerup_current (own row) | min 3.5 uA | 7.07 uA | ss_m40 | 7.23 uA at ff_m40 |
| isolbox_unity_gain_frequency (own row) | min 400 kHz | 501.3 kHz | ss_125 | 508.7 kHz at ss_125 |
| isolbox_phase_margin (own row) | min 50 deg | 80.42 deg | sf_m40 | 78.91 deg at ff_m40 |
| cm_error (stretch) | max 20 mV | 9.31 mV | ff_125 | 8.28 mV at ff_125 |
| cmrr (stretch) | min 60 dB | 72.30 dB to the output common mode, met. Under mismatch the input common mode reaches the differential output with less than 60 dB of rejection, so the row is missed there | ff_125 | 71.23 dB |
| swing_high (stretch) | max 150 mV | 219.3 mV, missed at every corner | ff_125 | 221.0 mV |
| swing_low (stretch) | max 150 mV | 215.6 mV, missed at the ten 27 C and 125 C corners | ff_125 | 215.7 mV |
| cmfb_unity_gain_frequency (recorded) | | 553.6 to 876.4 kHz | | 630.9 to 778.7 kHz |
| psrr (recorded) | | 85.42 to 98.94 dB | | 83.74 to 102.05 dB |
| input_noise (recorded) | | 730.3 to 835.7 nV/rtHz | | 712.0 to 816.5 nV/rtHz |
| integrated_noise (recorded) | | 242.9 to 342.8 uV | | 239.6 to 343.5 uV |
| settling (recorded) | | 1.500 to 2.185 us | | 1.441 to 2.192 us |
| input_cm_low (recorded) | | 0.627 to 0.745 V | | 0.530 to 0.747 V |
| input_cm_high (recorded) | | the sweep's end (1.2 V) at all 15 | | 1.148 V at ff_125 |

The hand-sized file's figures are from the hand run at commit 18496f1 and `signoff run` at commit 73ad661. The run of the generated sizes ended SIGNOFF OPEN. Every row above passed as its ROW/schematic item and each row itself is open on signoff/pending because ota_bulk has no layout. The faults unstable_bias_loop and xcp_quarter_width failed the items bias_loop_phase_margin/schematic and dc_gain/schematic as they must, and our layout check caught both layout faults. The figures of the first five rows are those of the hand run to the last digit. The area row waits for the layout. The two swing rows are stretch rows, so their misses gate nothing; they are listed on signoff/pending.

M10's share over signoff's 40 mismatch samples at each corner, both sides pooled (80 values a corner), from that run's spec/values.csv:

| corner | mean (%) | sigma (%) | least (%), sample | mean - 3 sigma (%) |
|---|---|---|---|---|
| tt_27 | 37.75 | 2.55 | 31.35 (26) | 30.11 |
| tt_m40 | 35.62 | 3.46 | 27.04 (26) | 25.23 |
| tt_125 | 38.61 | 1.78 | 34.04 (26) | 33.28 |
| ss_27 | 34.81 | 2.67 | 28.11 (26) | 26.81 |
| ss_m40 | 31.19 | 3.71 | 22.06 (26) | 20.07 |
| ss_125 | 36.80 | 1.84 | 32.09 (26) | 31.29 |
| ff_27 | 39.69 | 2.46 | 33.49 (26) | 32.32 |
| ff_m40 | 38.52 | 3.33 | 30.27 (26) | 28.53 |
| ff_125 | 39.76 | 1.73 | 35.28 (26) | 34.55 |
| sf_27 | 36.01 | 2.61 | 29.45 (26) | 28.18 |
| sf_m40 | 32.78 | 3.60 | 23.89 (26) | 21.98 |
| sf_125 | 37.69 | 1.81 | 33.05 (26) | 32.26 |
| fs_27 | 39.01 | 2.49 | 32.73 (26) | 31.55 |
| fs_m40 | 37.69 | 3.36 | 29.33 (26) | 27.62 |
| fs_125 | 39.24 | 1.75 | 34.72 (26) | 33.99 |

The cold corners bind, because M6 tracks the self-cascode least well there (the nominal share falls from 38.9 % at tt_27 to 33.0 % at ss_m40), and the samples' mean sits 0.8 to 1.8 points below the nominal figure, within the 2 points that the description keeps for it.

The gain margin at ff_125 is 7.4 dB.

## The other benches at the 15 corners

`signoff run signoff/ota_bulk.toml` on the views of commit c625334, from that run's spec/values.csv. The offset columns come from the mean minus and plus three sigma that signoff prints for each corner's 40 samples.

| corner | offset mean (mV) | offset sigma (mV) | mean +- 3 sigma (mV) | bias loop PM (deg) | power-up deviation, most (mV) | block current after the ramp (uA) | UGF with wells (kHz) | PM with wells (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.13 | 2.38 | -7.02 to 7.28 | 66.24 | 0.0001 | 9.29 | 604.3 | 82.87 |
| tt_m40 | 0.17 | 2.61 | -7.67 to 8.01 | 65.39 | 0.0000 | 7.56 | 707.5 | 81.22 |
| tt_125 | 0.06 | 1.98 | -5.87 to 5.98 | 67.41 | 0.0003 | 11.91 | 544.8 | 83.31 |
| ss_27 | 0.13 | 2.41 | -7.09 to 7.34 | 68.65 | 0.0001 | 8.67 | 565.6 | 82.67 |
| ss_m40 | 0.16 | 2.62 | -7.70 to 8.02 | 68.01 | 0.0071 | 7.07 | 671.6 | 80.51 |
| ss_125 | 0.07 | 2.00 | -5.94 to 6.09 | 69.66 | 0.0000 | 11.17 | 501.3 | 83.47 |
| ff_27 | 0.13 | 2.36 | -6.94 to 7.20 | 63.43 | 0.0000 | 9.79 | 658.7 | 82.75 |
| ff_m40 | 0.18 | 2.61 | -7.64 to 7.99 | 62.41 | 0.2648 | 7.97 | 762.4 | 81.45 |
| ff_125 | -0.00 | 2.03 | -6.09 to 6.08 | 65.30 | 0.0003 | 12.63 | 601.7 | 82.90 |
| sf_27 | 0.13 | 2.36 | -6.94 to 7.20 | 66.22 | 0.0000 | 9.01 | 627.6 | 82.35 |
| sf_m40 | 0.17 | 2.59 | -7.61 to 7.94 | 65.41 | 0.0000 | 7.35 | 739.6 | 80.42 |
| sf_125 | 0.07 | 1.93 | -5.71 to 5.84 | 67.50 | 0.0001 | 11.56 | 566.6 | 82.87 |
| fs_27 | 0.13 | 2.41 | -7.09 to 7.35 | 66.22 | 0.0000 | 9.50 | 585.4 | 83.26 |
| fs_m40 | 0.17 | 2.63 | -7.73 to 8.08 | 65.36 | 0.0000 | 7.71 | 683.1 | 81.82 |
| fs_125 | 0.04 | 2.04 | -6.10 to 6.17 | 67.38 | 0.0000 | 12.21 | 526.4 | 83.66 |

The offset's sigma is 1.9 to 2.6 mV, largest at the cold corners where gm/ID of the loads is highest, and the mean stays within 0.2 mV of zero. The plan's Pelgrom sum gives 3.07 mV at tt_27, 3.36 mV at ss_m40, 2.40 mV at ff_125 and 3.42 mV at fs_m40 (the hand run at commit e7d01cc), 18 to 30 % over the samples' sigma at the same corners (2.38, 2.62, 2.03 and 2.63 mV). The offsets of the tt_27 samples follow their drawn thresholds with the Pelgrom sum's own coefficients, and the draw is narrow: its M1 threshold difference has 0.73 of the kit's sigma (doc/size.md).

After the ramp every node sits within 0.27 mV of its operating point, the slowest at ff_m40 and the others within 8 uV. The wells' 1.14 pF on each V1 costs 2.3 to 3.7 deg of phase margin and moves the unity-gain frequency by 0.2 to 1.3 %. At 1 V of reverse bias the same wells give about three quarters of that, so the bench is on the heavy side.

| corner | CMRR (dB) | PSRR (dB) | noise at 1 kHz (nV/rtHz) | noise 1 Hz to 1 MHz (uV) | settling (us) | high headroom (mV) | low headroom (mV) | input CM low (V) | input CM high (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 81.49 | 94.36 | 803.9 | 291.9 | 1.932 | 197.4 | 162.2 | 0.665 | 1.200 |
| tt_m40 | 83.53 | 97.80 | 758.6 | 248.1 | 1.660 | 201.4 | 127.1 | 0.680 | 1.200 |
| tt_125 | 77.26 | 89.52 | 791.3 | 333.8 | 2.057 | 216.7 | 215.2 | 0.732 | 1.200 |
| ss_27 | 81.71 | 93.58 | 835.7 | 295.2 | 1.989 | 193.7 | 161.6 | 0.627 | 1.200 |
| ss_m40 | 83.80 | 96.96 | 785.0 | 248.9 | 1.563 | 197.0 | 127.0 | 0.635 | 1.200 |
| ss_125 | 79.05 | 90.27 | 827.8 | 342.0 | 2.185 | 213.5 | 214.0 | 0.731 | 1.200 |
| ff_27 | 81.25 | 95.09 | 769.9 | 287.7 | 1.817 | 201.5 | 162.6 | 0.693 | 1.200 |
| ff_m40 | 83.72 | 98.94 | 730.3 | 246.5 | 1.633 | 205.4 | 127.2 | 0.710 | 1.200 |
| ff_125 | 72.30 | 85.42 | 770.3 | 326.7 | 1.897 | 219.3 | 215.6 | 0.745 | 1.200 |
| sf_27 | 81.98 | 94.74 | 785.6 | 285.7 | 1.844 | 194.6 | 162.2 | 0.652 | 1.200 |
| sf_m40 | 84.15 | 98.09 | 743.5 | 242.9 | 1.500 | 198.4 | 127.3 | 0.661 | 1.200 |
| sf_125 | 78.74 | 91.08 | 764.1 | 324.5 | 1.987 | 214.4 | 215.0 | 0.730 | 1.200 |
| fs_27 | 81.14 | 94.10 | 821.1 | 297.4 | 2.000 | 200.2 | 162.1 | 0.676 | 1.200 |
| fs_m40 | 83.19 | 97.73 | 772.5 | 252.5 | 1.776 | 204.1 | 126.9 | 0.694 | 1.200 |
| fs_125 | 74.94 | 87.04 | 821.9 | 342.8 | 2.116 | 218.9 | 215.1 | 0.736 | 1.200 |

The common-mode loop and noise figures are taken without the isolated wells' junction on V1P and V1N, which lowers the common-mode loop's margin and raises the integrated noise.

The stretch and recorded rows are measured on the schematic and gate nothing. What they show:

- The swing misses both stretch rows. The upper half-gain level is 194 to 219 mV below VDD at every corner. The lower one is 127 mV above ground at the -40 C corners and 162 to 216 mV at 27 C and 125 C. The plan expected the self-cascode to miss the low side too.
- Under a large differential output the CMFB lifts the output common mode, because its pMOS pair follows the lower output. In the settle bench of the hand-sized file at tt_27 the output common mode rises from 0.603 V to 0.728 V for a 0.4 V differential output, and the loop bench with its probe sources at the step's final values crosses unity at 291 kHz instead of 603 kHz (tests/test_ota_bulk_large_signal.py). That is why the settling time is about 1.9 us and not the 1.2 us that the small-signal crossover gives. It is listed on signoff/pending as a design point.
- The gain row holds for input common modes from 0.63 to 0.75 V (by corner) up to 1.2 V. The supply and unity-gain rows hold only with the input common mode close to VREFIN. Below it the pair's current and the supply current rise, and above it the unity-gain frequency falls, so this range is the gain row's alone. Below the low edge the output common mode runs towards the top rail (1.05 V at a shift of -0.43 V at tt_27), because the CMFB's loop gain is only a few dB. An input common mode of 0 V is never reached, because the output common mode goes up as the shift goes down.
- The input noise is dominated by M1, M2 and M3. On the hand-sized file the flicker corner is 8.9 kHz at tt_27 (6.7 to 12.4 kHz over the corners, from the densities at 1 kHz and 100 kHz), and at 100 kHz M1 to M3 give 91 % of the noise power, flicker 8.5 %, the cross-forward stage 1.3 % and the output stage and CMFB under 0.1 % (a run of the noise bench at tt_27 with ngspice's noise of each device, not kept).

## How the hand sizes were chosen

Before the sizer wrote blocks/ota_bulk.sizes.yaml, the block was sized by hand, and the generated file keeps its currents and ratios. The first stage was the hand-sized ota_bulk_stage1. The rest started from the plan's budget: 0.4 uA per side in the cross-forward stage, a third of the output current in M10, M9 ten times M8 at M8's length, and Cc of about 1.1 pF. Every attempt is kept in sizing/attempts/ota_bulk/ and can be rerun with `python3 sizing/ota_bulk_hand.py --sizes sizing/attempts/ota_bulk/attemptN.sizes.yaml`, and its bias loop with `python3 sizing/ota_bulk_bias_loop.py --sizes ...`. Attempts 1 to 10 ran at commit 18496f1, attempts 11 and 12 at commit e5c5bb3.

| attempt | change | gain, least (dB) | UGF, least (kHz) | CM PM, least (deg) | supply, most (uA) | CM error, most (mV) | M10 share, least (%) | bias PM, least (deg) |
|---|---|---|---|---|---|---|---|---|
| 1 | first sizes: M7 22.5/1 um, CMFB tail 20/2 um with its pair at L = 1 um, MC4 one M2, Cc 27 by 27 um, CT 18 by 18 um, MT3 0.3/10 um | 60.83 (ff_125) | 445.3 (ss_125) | 55.67 (tt_125) | 12.70 | 20.71 | 28.90 | 46.41 |
| 2 | 1 with the CMFB pair at L = 2 um | 60.82 | 443.6 | 56.54 | 12.66 | 21.71 | 28.90 | 46.06 |
| 3 | 1 with the CMFB tail and MC4 halved | 60.83 | 446.4 | 49.12 | 12.37 | 20.13 | 28.91 | 48.11 |
| 4 | 1 with the CMFB tail, pair and MC4 doubled | 60.83 | 445.3 | 60.13 | 13.41 | 20.71 | 28.90 | 43.09 |
| 5 | 1 with M9 at 200/2 um | 61.70 | 461.5 | 54.23 (ff_125) | 13.39 | 8.14 | 25.40 | 46.16 |
| 6 | 1 with Cc 26 by 26 um | 60.83 | 479.4 | 56.50 | 12.70 | 20.71 | 28.90 | 46.54 |
| 7 | 1 with M10 at 3/1 um | 60.48 | 371.6 | 65.62 | 11.00 | 45.70 (fs_125) | 28.53 | 45.75 (ff_27) |
| 8 | doubled CMFB at L = 2 um, M9 200/2 um, Cc 26 um | 61.70 | 495.5 | 59.71 (ff_125) | 14.09 | 8.58 | 25.41 | 42.53 |
| 9 | doubled CMFB at L = 2 um, Cc 26 um, M7 20/1 um | 61.09 | 555.9 | 73.51 | 14.01 | 15.86 (ss_m40) | 18.84 | 42.39 |
| 10 | as 9 with M7 21/1 um | 61.02 | 517.0 | 68.10 | 13.68 | 8.02 | 23.74 | 42.61 |
| hand-sized | 10 with MT3 at 0.15/10 um and CT 22 by 22 um | 60.91 | 507.5 | 75.95 | 13.40 | 8.28 | 23.75 | 61.89 |
| 11 | hand-sized with M9 at 400/2 um | 61.26 | 515.9 | 70.78 (ff_125) | 14.60 | 21.45 (ss_125) | 18.19 | |
| 12 | hand-sized with M9 at 100/0.5 um | 60.92 | 507.8 | 78.45 (fs_125) | 13.40 | 9.15 (ss_m40) | 31.83 (ss_125) | |

Unless the table says otherwise, the least gain is at ff_125, the least UGF and the greatest supply at ss_125, the least CM phase margin at tt_125, the greatest CM error at ff_125, the least M10 share at ss_m40 and the least bias phase margin at ff_m40. The differential phase margin stayed between 82 and 87 deg in every attempt, so the 0.53 pF of M6, M8 and M9 gate on each V1 (tt and 27 C) did not call for the fallback of a replica-biased cascode.

What the attempts showed:

- The common-mode phase margin is set by the output stage's own common-mode response. At common mode, Cc couples the output into V1, and since M7 carries about 1.5 times the self-cascode's current, M7's path wins and the coupling is positive. Less M7 current (attempts 9 and 10) raised the least CM phase margin from 56 to 68 to 74 deg, and a bigger CMFB tail (attempt 4) raised it by 4 deg, because M10's gates are a fixed load on CMFB_OUT. Halving the tail (attempt 3) lost 6 deg and missed the row.
- M10 must have M8's length. At 3/1 um (attempt 7) its current no longer follows M8's, the CMFB's balanced level misses what M10 needs, the output common mode moves 46 mV at fs_125, and the input common mode and M1's current move with it, so the unity-gain frequency falls to 372 kHz.
- Cc of 26 by 26 um gains 8 % of unity-gain frequency over 27 by 27 um (attempt 6), and is still close to the plan's 1.1 pF.
- A wider M9 lifts the gain a little and centres the output common mode (attempts 5, 8 and 11), but it costs supply current and area.
- The bias loop lost phase margin when the CMFB tail doubled the gate load on VBP (attempts 4 and 8 to 10). A smaller MT3 and a larger CT moved it back to 62 deg. Doubling MT5 instead gave 62 deg too, but at 0.34 uA more supply.

## The quarter-width cross-coupled pair

tests/faults/xcp_quarter_width.patch leaves one unit of M3A and of M3B in a copy of the committed sizes, and the build writes the schematics and the stage's layout from it, with dummy units in the three places left over a side. A1 drops to -3.9 to -6.4 dB, so the gain falls by 12.4 dB at ff_125 (to 50.02 dB) and by 20.2 dB at tt_27 (to 53.24 dB). The gain row then fails at 13 of the 15 corners, least 49.88 dB at fs_125, and holds at ss_m40 and sf_m40 (55.20 and 55.51 dB) (`python3 sizing/ota_bulk_hand.py --sizes COPY`, commit e7d01cc). `signoff run` reports the fault caught at dc_gain/schematic. The generated design's 7.4 dB of gain margin at ff_125 is below the 12.4 dB that the fault costs there, and `analogsizer size --evaluate` predicts the quartered gain within 0.51 dB of the bench at every corner (doc/size.md). The quartered design also draws 15.8 uA at ff_125, over the supply row, because V1 rises once M2 takes most of M3's share of I1.

## M10's drain voltage

The plan asks that M10 sit in saturation at the CMFB's output level (design review T2). CMFB_IN sits within 10 mV of V1 at every corner (the hand run at commit e7d01cc), so M10 is in weak inversion like M8 and carries W10/W8 of M8's current. Its drain is the self-cascode's middle node, though, which sits at 58 mV (ff_m40) to 100 mV (ss_125). That is 0.60 to 0.67 of PSP's vdss, so M10 is not saturated in PSP's terms, and its gds (3.9 uS at tt and 27 C) adds to M8's in the cascode's source. The middle node is V1 less M9's gate voltage at the whole output current, so only a stronger M9 lifts it. On the hand-sized file, attempt 5 (M9 at 200/2 um) gives 0.78 to 0.87 of vdss, attempt 11 (400/2 um) gives 0.98 to 1.07 with 0.35 dB more gain at ff_125, 14.6 uA at ss_125 and 1600 um2 of M9 gate, and attempt 12 (a shorter M9) gives 0.46 to 0.74. The gain row holds with 7.4 dB to spare at ff_125 as the design stands, so M9 stays at ten times M8 (79.4/2 um) and the point is listed on signoff/pending.

## Second measurements

tests/test_ota_bulk_benches.py, test_ota_bulk_hand.py, test_ota_bulk_powerup.py, test_ota_bulk_isolbox.py, test_ota_bulk_small_signal.py and test_ota_bulk_large_signal.py run the benches with ngspice on xschem's netlist at tt and 27 C and hold each kind of figure to a second measurement or a stand-in with known figures. The figures in brackets are those of the runs when the tests were written, at the committed sizes:

| figure | held to | within |
|---|---|---|
| loop.dc_gain_db, loop.ugf_khz | an open-loop .ac of the same netlist (tests/cases/ota_bulk/open_loop.spice), the feedback network closed at DC by 1 GH inductors and the inputs driven through 1 F, CM loop closed | 1 dB, 10 % |
| loop.phase_margin_deg | positive, and 180 deg plus the open loop's phase at its own crossover | 10 deg |
| cmloop figures | the common-mode loop opened by an inductor and driven through a capacitor at M10's gates (open_cmloop.spice) | 1 dB, 10 %, 10 deg |
| loop bench on a known loop | a stand-in block of gain 100 with one pole at 159 Hz: 40 dB, 15.9 kHz, 90.6 deg | 0.05 dB, 1 %, 0.5 deg |
| op.supply_ua | IBIAS plus the PSP currents of every pMOS whose source is on VDD | 1 % |
| op.m10_share_pct | zero-volt sources in series with the drains of M10A and M9A | 0.5 % |
| op.cm_error_mv | the output common mode that the loop bench prints | 0.05 mV |
| hand run's k | gm6 over the VF conductance from the operating point | 5 % |
| hand run's A1 + A2 | the loop bench's DC gain | 1 dB |
| hand run's VF pole | the VF conductance over the gate capacitances of M7, M4 and M5 | a factor of 1.5 |
| bias loop's phase margin | the bias loop opened at MT3's gate by an inductor (open_bias_loop.spice) | 1 dB, 10 %, 10 deg |
| biasloop command | the same probe through run_bench on the same netlist; MT3 found by its terminals in a flat, renamed netlist with its ports over two lines | 1e-5 |
| offset.vos_mv | a stand-in of gain 1000 with +5 mV or -5 mV in series with VINP reads -4.995 or +4.995 mV | 0.1 % |
| offset's sigma | the plan's Pelgrom sum in the hand run against the sigma of 40 samples of the offset bench (3.02 against 3.18 mV) | a factor of 1.5 |
| powerup.block_ua | the op bench's supply current less IBIAS | 1 % |
| powerup.deviation_mv | stand-ins whose nodes follow an RC of known time constant after the ramp, or latch in the other state | 2 %, 0.1 % |
| loop_isolbox figures | the open loop of open_loop.spice with the same capacitors; the capacitors against the kit's isolbox simulated for the same wells; a hundredfold capacitance must cost over 30 deg | 1 dB, 10 %, 10 deg; 0.006 fF |
| cmrr.cmrr_db | the loop bench's DC gain over the common-mode gain of a deck with both inputs on one source at the op bench's input common mode (83.71 against 83.76 dB) | 2 dB |
| noise at 100 kHz | 4 k T gamma gm of M1, M2 and every unit of M3 on both sides, gamma = 2/3 and the pMOS card's thermal noise factor fnto = 1.85 on M1, referred to the input through gmb1 (260.9 against 244.1 nV/rtHz) | 15 % of the density |
| noise integrals | ngspice's own total at 400 points a decade | 1 % |
| psrr, cmrr, noise on stand-ins | a known gain from VDD (80 dB), a known common-mode gain (100 dB), a 10 kohm resistor at the input (4 k T R) | 0.05 dB, 0.01 % |
| settle.t_settle_us | slewing at 2 I1 / Cc, then linear settling on the loop bench's crossover at rest and at the step's final values (1.926 against 1.851 us) | 25 % |
| swing figures | a grid of .ac gains at DC points of the same sweep; a tanh stand-in with known levels on either side | 1 mV, 0.5 mV |
| dcsweep figures | the loop bench 10 mV of shift either side of the low edge (0.6263 against 0.6258 V); stand-ins with known edges, a point at 54.9 or 55.1 dB, and a dip outside the range | 2 mV, 0.1 mV |

At tt and 27 C the loop bench and the open loop agreed to 0.01 dB and 0.1 %, and the cmloop bench and its opened loop to 0.01 dB and 0.3 %, when the tests were written (commit 5e823cc, same sizes as committed). A stand-in whose loop gain is 0.5 must make the loop bench fail, because it never crosses unity.

## Rules for the parts still to come

| part | rule | why |
|---|---|---|
| sizer | G1 = gm2 + gmb2 + gds1 + gds2 + gds3 - gm3 - gmb3, with gmb2 also in the positive part of m1, in the denominator of alpha and in the mismatch sigma, and I2 solved at VBS = V1. | M2's bulk is on its own drain. Without gmb2 the margin at tt and 27 C reads -3.8 % where the bench reads +10.2 % (doc/ota_bulk_stage1.md). |
| benches and sizing runs | Every bench and sizing run instantiates the subcircuit that xschem writes from the block's schematic (`analogsizer netlist`, build/netlist/), never a copy of its devices typed into a deck. A run with other sizes writes them into a copy of the schematic and netlists that, as sizing/stage1_hand.py and sizing/ota_bulk_hand.py do. | The circuit is then written once, and a deck can't drift from the schematic that layout and LVS are held to. |
| crossing study | Every crossing runs the loop, cmloop, stage1 and op benches and compares all their binding figures with the specification. | The op bench alone can't see a MIM capacitor, the loop gain or the first-stage margin, so a crossing would pass whatever its phase margin. |
| layout | The op bench must read M9's and M10's currents without device names, and the layout must keep the CMFB's MC4 as a copy of M2 in its own isolated p-well with its bulk on its drain. The nets V1P, V1N, VBP, VBN and IBIAS must be labelled, and loop_isolbox's two capacitances must be typed again from isolbox_wells.py on the whole block's GDS. | signoff renumbers extracted devices, the CMFB's balanced level follows V1 only while MC4 is a copy of M2, and the powerup, loop_isolbox, swing and biasloop benches reach those nets by name. |
