# The bulk-driven OTA

The block is the pseudo-differential bulk-driven OTA of the reference chapter (Pseudo-Differential Bulk-Driven OTA with Enhanced DC-gain, sections 4.2.1 to 4.2.5), mirrored for SG13G2's p-substrate. A pMOS pair takes the input on its n-wells, diode loads and a cross-coupled nMOS pair set the first-stage gain, a cross-forward stage drives a class-AB output stage with a self-cascode pull-down, Miller capacitors compensate it, and a CMFB amplifier and a bias generator complete it. The specification is signoff/ota_bulk.limits.toml.

The whole block is drawn as a schematic, xschem/ota_bulk.sch, which instantiates the first stage ota_bulk_stage1 (doc/ota_bulk_stage1.md) as a subcircuit. Only the first stage has a layout so far, so signoff holds the whole block to each row on its schematic, as the item ROW/schematic, and the row itself stays on signoff/pending until the layout is drawn.

## Ports

| port | direction | nominal | notes |
|---|---|---|---|
| VDD | supply | 1.2 V | |
| VSS | supply | 0 V | also the substrate |
| VINP, VINN | input | 0.9 V common mode | the n-wells of M1A and M1B |
| VOUTP, VOUTN | output | 0.6 V common mode | 2 pF on each in every bench |
| VREF | input | 0.6 V | output common-mode target |
| VREFIN | input | 0.9 V | bulk of the bias replica MT1, and of MT5 and MC5 |
| CMFB_OUT | output | near V1 | output of the CMFB amplifier |
| CMFB_IN | input | | gates of M10A and M10B only; joined to CMFB_OUT in every bench that does not break that loop |
| IBIAS | input | 0.5 uA sunk | reference current, fed from VDD in the benches and so counted in the supply current |

VOUTP follows VINP. A rise of VINP raises M1A's threshold, so V1P falls and M8A, M9A and M6B's mirror path all let VOUTP rise. The closed-loop benches therefore return VOUTP to VINN and VOUTN to VINP, each through a 0.3 V shift.

## How it works

The schematic is typed out by xschem/draw_ota_bulk.py, every terminal labelled with its net, and the sizes are written in from blocks/ota_bulk.sizes.yaml by `analogsizer schematic`. Each entry of the sizes file names the cell that draws it, so the stage's devices go to ota_bulk_stage1.sch and the rest to ota_bulk.sch.

**Cross-forward stage.** M6A and M6B are substrate sg13_lv_nmos of M8's length (2 um), gated by V1P and V1N, so their current follows the self-cascode over process and temperature. Each VF node is loaded by a diode-connected pMOS M4 and by M5, whose gate sits on the other VF node. The differential conductance of a VF node is gm4 + gds4 + gds5 + gds6 - gm5, about gm4 (1 - W5/W4) with W5/W4 = 0.7, and the common-mode conductance is about gm4 + gm5. So the cross-forward gain from V1 to VF is k = gm6 / (gm4 + gds4 + gds5 + gds6 - gm5), which the hand run measures at 4.9 (ss_125) to 6.3 (ff_m40). M7A takes VFP, which M6B drives, so M7A and M8A both pull VOUTP the same way when V1P moves.

The VF pole is the VF conductance over the gates of M7, M4 and M5 (about 136 fF at tt and 27 C). It sits at 1.46 MHz (ff_m40) to 2.03 MHz (ss_125), 1.9 to 4 times the unity-gain frequency, because M7 is kept at L = 1 um.

**Output stage.** Per side, M7 (21/1 um) sources the output current, a mirror of M4 at W7/(W4 + W5) = 6.2 times M6's current by width (5.8 times as simulated at tt and 27 C). M8 (10/2 um) and M9 (100/2 um) form the self-cascode, both on V1, and M10 (6/2 um) sits beside M8 under M9, gated by CMFB_IN. M9 carries the whole pull-down current, so M10's share is M10's current over M9's. The output gain is A2 = (gm of the self-cascode + k gm7) / gout. At tt and 27 C that gives gout of about 0.34 uS, twice gds7 (0.16 uS), where M9 alone would leave 1.8 uS.

**Miller capacitors.** CCA and CCB are cap_cmim of 26 by 26 um, 1.02 pF at the typical corner, 1.12 pF with ss and 0.92 pF with ff. The top plate is on V1 and the bottom plate on the output, so the bottom plate's parasitic lands on the low-impedance node. The unity-gain frequency is about gmb1 / (2 pi Cc).

**CMFB.** MC1 and MC2 (VOUTP, VOUTN) and MC3 (VREF, twice their width) are a pMOS pair on the tail MC5, with their bulks on the tail node. MC3's current flows into MC4, a copy of M2 at L = 10 um with its bulk on its drain, carrying twice M2's current in twice M2's width. So when the output common mode equals VREF, CMFB_OUT sits at V1, and M10 on CMFB_IN carries W10/W8 of M8's current at every corner, which is the share that the output stage needs within the tracking error of M6. The CMFB's own gain is only gm3 / (2 (gm4 + gmb4)), about 0.66, and its output pole is far above the common-mode crossover. The common-mode loop also closes through the feedback network, because the input common mode sits 0.3 V above the output's and moves M1's current through its bulk. The cmloop bench measures both together.

A first draft, run only as a scratch deck that is not kept, had an ordinary nMOS diode at the CMFB's output. Its balanced level did not follow V1, so the output common mode drifted with temperature, and the input common mode and M1's current drifted with it.

**Bias generator.** MT1 is a copy of M1 (20/2 um, 4 fingers) with its bulk on VREFIN, its drain on the diode MT4 (node VBN, near V1 in voltage, so MT1 sees M1's drain-source voltage within 0.15 V). MT2 mirrors MT4 and must sink exactly IBIAS. The IBIAS node is the loop's comparison node, and it drives MT3, which pulls VBP down against the diode MT5. A rise of VBP cuts MT1's current, VBN falls, MT2 sinks less, the IBIAS node rises and MT3 pulls VBP back. In balance MT1 carries IBIAS times W4/W2 = 0.7 uA, so M1A and M1B carry about 0.7 uA when the input common mode equals VREFIN. The IBIAS node is the dominant pole of that loop, so CT (cap_cmim, 22 by 22 um, 0.73 pF) sits on it, and MT3 is kept at the kit's least width (0.15/10 um) to lower its gain. While IBIAS flows, MT2 can only balance it once MT1 conducts, and until then the IBIAS node rises and MT3 pulls VBP down, so there is no state at zero current. Without IBIAS the loop does have one: with iref at 0 the power-up bench leaves the block at 0.05 to 1.6 uA (leakage) at every corner. The reference current is what starts the block, and the power-up bench shows that it does when IBIAS comes up with VDD.

## Sizes

The committed sizes are in blocks/ota_bulk.sizes.yaml, written by hand. blocks/ota_bulk.yaml describes the block for `analogsizer size`, which evaluates these sizes at every corner and puts its predictions beside the benches (doc/size.md). The operating point is from `python3 sizing/ota_bulk_hand.py --devices` at commit 18496f1 (the device table is printed by default now), at tt and 27 C.

| device | model | W/L (um) | fingers | role | ID at tt, 27 C (nA) | gm/ID |
|---|---|---|---|---|---|---|
| M1A, M1B | sg13_lv_pmos | 20/2 | 4 | bulk-driven input pair | 678 | 25.3 |
| M2A, M2B | sg13_lv_nmos | 2.72/10 | 8 | diode loads, bulk on drain | 351 | 16.7 |
| M3A, M3B | sg13_lv_nmos | 4 units of 0.62/10 | 2 each | cross-coupled pair | 327 | 16.6 |
| M4A, M4B | sg13_lv_pmos | 2/1 | 1 | cross-forward diodes | 253 | 22.5 |
| M5A, M5B | sg13_lv_pmos | 1.4/1 | 1 | cross-forward cross-connected | 184 | 22.5 |
| M6A, M6B | sg13_lv_nmos | 2/2 | 1 | cross-forward on V1 | 437 | 22.9 |
| M7A, M7B | sg13_lv_pmos | 21/1 | 5 | output pull-up | 2554 | 22.8 |
| M8A, M8B | sg13_lv_nmos | 10/2 | 2 | self-cascode, bottom | 1722 | 22.8 |
| M9A, M9B | sg13_lv_nmos | 100/2 | 20 | self-cascode, top | 2554 | 30.4 |
| M10A, M10B | sg13_lv_nmos | 6/2 | 2 | CMFB pull-down beside M8 | 832 | 23.9 |
| CCA, CCB | cap_cmim | 26 by 26 | | Miller capacitors, 1.02 pF | | |
| MC1, MC2 | sg13_lv_pmos | 10/2 | 2 | CMFB inputs on VOUTP, VOUTN | 326 | 25.9 |
| MC3 | sg13_lv_pmos | 20/2 | 4 | CMFB input on VREF | 693 | 25.6 |
| MC4 | sg13_lv_nmos | 5.44/10 | 16 | CMFB output diode, bulk on drain | 693 | 16.7 |
| MC5 | sg13_lv_pmos | 40/2 | 8 | CMFB tail, bulk on VREFIN | 1344 | 25.0 |
| MT1 | sg13_lv_pmos | 20/2 | 4 | replica of M1, bulk on VREFIN | 686 | 25.2 |
| MT2 | sg13_lv_nmos | 1/10 | 1 | sinks IBIAS | 500 | 10.5 |
| MT3 | sg13_lv_nmos | 0.15/10 | 1 | pulls VBP down | 336 | 5.3 |
| MT4 | sg13_lv_nmos | 1.4/10 | 1 | diode at VBN | 686 | 10.5 |
| MT5 | sg13_lv_pmos | 10/2 | 2 | diode at VBP, bulk on VREFIN | 336 | 25.0 |
| CT | cap_cmim | 22 by 22 | | bias loop compensation, 0.73 pF | | |

The supply current at tt and 27 C is 10.2 uA: 1.52 uA in the bias generator with IBIAS, 1.36 uA in the input pair, 0.87 uA in the cross-forward stage, 5.11 uA in the output stage and 1.34 uA in the CMFB.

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
| cmrr | Open at AC and closed at DC: the feedback network closes through 1 GH inductors and 1 F capacitors take the inputs over. Differential gain over the gain from the input common mode to the output common mode, at 10 Hz. Without mismatch only the output common mode moves. | cmrr_db |
| psrr | As cmrr, with the AC on the VDD source only (VREF, VREFIN and IBIAS come from outside the block). Differential gain over the gain from VDD to the output common mode, at 10 Hz, where the differential gain is within 0.04 dB of its DC value. | psrr_db |
| noise | As cmrr, with one differential source driving both inputs through noiseless VCVSs. .noise of V(VOUTP, VOUTN) referred to that source; the bench integrates the input-referred density itself, because ngspice's own total overstates the band above the dominant pole by about 6 % of the power at 40 points a decade. | vn_1k_nv, vn_int_uv (1 Hz to 1 MHz), vn_int_ugf_uv (1 Hz to the crossover of the same deck's gain), vn_100k_nv |
| settle | A 0.4 V differential step at 1 us, in antiphase in the two feedback paths. The settling time runs to the last time the differential output is more than 4 mV from its final value; a response still outside that band at 10 us, or last leaving it after 7.5 us, prints no figure. | t_settle_us |
| swing | Open loop: the inputs at 0.9 V with a differential source swept from -3 to +3 mV in 1 uV steps. CMFB_IN is held at its balanced level for the sweep, because with the CMFB closed its pMOS pair follows the lower output and holds it near VREF, and the low level would be the CMFB's. The first stage moves about 2 mV between the two levels, so the transfer is the output stage's. | high_headroom_mv (VDD minus the upper level where dVOUTP/dVD falls to half its peak), low_headroom_mv (the lower level) |
| dcsweep | The loop bench's probe at DC (AC at 1 Hz) while the feedback shift steps out from 0.3 V on each side: 50 mV steps while the gain is over 65 dB, 25 mV below that, then back to the last point that held and on in 5 mV steps. The input common mode is read at each point, because the output common mode does not stay at VREF. A range that reaches 1.2 V (or 0 V) prints that end and icm_high_at_end = 1. | icm_low_v, icm_high_v, the edges of the range around 0.9 V where the gain is at least 55 dB |

The op bench reads M9's and M10's currents by device name (`@n.xdut.xm10a.nsg13_lv_nmos[ids]`), which signoff keeps only in a schematic run. It must read them another way before the layout lands, and signoff/pending says so. The powerup, loop_isolbox and swing benches reach inner nets (xdut.vbp, xdut.vbn, xdut.v1p, xdut.v1n, xdut.x1.v1p) by name, and biasloop finds MT3 by the nets VBP and IBIAS, so the layout must keep those nets labelled. A misspelt inner node becomes a new floating node, which ngspice refuses as a singular matrix, so such a run fails rather than reading a figure.

The hand run, sizing/ota_bulk_hand.py, runs the three benches with ngspice on xschem's netlist build/netlist/ota_bulk.spice (`make netlists`) at the 15 corners, four at a time, and sizing/ota_bulk_hand.spice for the operating point of every transistor and the stage gains A1, A2 and k, which it measures with a differential AC drive in the feedback network. It prints one table, then the worst figure of each row that the benches give, with the limit and "met" or "not met", and then the operating point of each device (ID, gm, gmb, gds, gm/ID, VGS, VDS, PSP's vdss and the gate capacitance with overlaps). With `--sizes FILE` it writes that file's sizes into both schematics under its build folder and netlists them with xschem first. The hand run also gives the sigma of the input offset from the plan's Pelgrom sum over M1, M2 and M3 (each side's gm over gmb1 times the kit's threshold sigma for its area, 2.2 mV um for the pMOS and 3.9 mV um for the nMOS). sizing/ota_bulk_bias_loop.py runs the biasloop bench's probe on a copy of the same netlist and prints its phase margin at every corner.

## Results at the 15 corners

Command `python3 sizing/ota_bulk_hand.py`, committed sizes, ngspice 45, commit 18496f1.

| corner | gain (dB) | UGF (kHz) | PM (deg) | CM PM (deg) | CM UGF (kHz) | supply (uA) | CM error (mV) | input CM (V) | M10 share (%) | A1 (dB) | A2 (dB) | k | VF pole (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 75.39 | 602.8 | 85.67 | 82.28 | 775.0 | 10.20 | 2.60 | 0.903 | 32.57 | 14.78 | 60.61 | 5.53 | 1832 |
| tt_m40 | 77.28 | 703.3 | 84.79 | 92.58 | 675.8 | 8.40 | 0.47 | 0.900 | 29.00 | 14.27 | 63.01 | 5.82 | 1693 |
| tt_125 | 66.99 | 547.7 | 85.86 | 75.95 | 778.7 | 13.06 | 4.36 | 0.904 | 34.65 | 12.86 | 57.62 | 5.04 | 1938 |
| ss_27 | 73.76 | 566.2 | 86.04 | 84.07 | 740.4 | 10.69 | 3.71 | 0.896 | 28.57 | 13.59 | 60.17 | 5.33 | 1971 |
| ss_m40 | 75.23 | 666.8 | 85.31 | 93.90 | 630.9 | 8.96 | 7.05 | 0.893 | 23.75 | 12.76 | 62.47 | 5.57 | 1879 |
| ss_125 | 68.49 | 507.5 | 86.23 | 77.34 | 757.0 | 13.40 | 1.65 | 0.898 | 31.80 | 14.83 | 57.25 | 4.91 | 2026 |
| ff_27 | 76.73 | 658.7 | 85.06 | 82.89 | 764.4 | 9.52 | 6.40 | 0.906 | 35.50 | 15.30 | 61.44 | 5.86 | 1652 |
| ff_m40 | 79.95 | 766.6 | 83.89 | 94.94 | 646.7 | 7.73 | 2.93 | 0.903 | 32.50 | 15.88 | 64.07 | 6.28 | 1463 |
| ff_125 | 60.91 | 601.0 | 85.27 | 77.52 | 769.4 | 12.77 | 8.28 | 0.908 | 36.71 | 6.17 | 58.12 | 5.22 | 1861 |
| sf_27 | 75.06 | 624.0 | 85.69 | 82.96 | 772.6 | 10.48 | 0.80 | 0.899 | 30.52 | 14.33 | 60.73 | 5.60 | 1836 |
| sf_m40 | 76.77 | 729.9 | 84.90 | 93.08 | 667.6 | 8.72 | 4.53 | 0.895 | 25.98 | 13.58 | 63.19 | 5.96 | 1704 |
| sf_125 | 68.69 | 569.1 | 85.81 | 76.83 | 778.7 | 13.24 | 1.70 | 0.902 | 33.40 | 14.80 | 57.66 | 5.06 | 1934 |
| fs_27 | 75.80 | 586.0 | 85.60 | 82.53 | 758.8 | 9.82 | 5.17 | 0.905 | 34.21 | 15.14 | 60.66 | 5.51 | 1801 |
| fs_m40 | 78.09 | 683.7 | 84.59 | 93.62 | 652.6 | 8.01 | 2.40 | 0.902 | 31.27 | 15.05 | 63.04 | 5.75 | 1651 |
| fs_125 | 63.94 | 529.1 | 85.87 | 76.06 | 766.3 | 12.83 | 6.35 | 0.906 | 35.62 | 9.53 | 57.67 | 5.06 | 1933 |

The two sides read the same M10 share in the nominal runs. The common-mode loop's DC gain is only 5.5 to 8.5 dB, because the feedback network closes a second common-mode loop through the input pair's bulks, and the output common mode still sits within 8.3 mV of VREF.

## Rows on the schematic

| row | limit | worst on the schematic | corner | run |
|---|---|---|---|---|
| dc_gain | min 55 dB | 60.91 dB | ff_125 | hand run, commit 18496f1 |
| unity_gain_frequency | min 400 kHz | 507.5 kHz | ss_125 | hand run, commit 18496f1 |
| phase_margin | min 50 deg | 83.89 deg | ff_m40 | hand run, commit 18496f1 |
| cmfb_phase_margin | min 50 deg | 75.95 deg | tt_125 | hand run, commit 18496f1 |
| supply_current | max 15 uA | 13.40 uA | ss_125 | hand run, commit 18496f1 |
| offset | mean +- 3 sigma of 40 samples within +-20 mV at every corner | -10.44 to +10.47 mV | fs_m40 | `signoff run signoff/ota_bulk.toml`, commit 73ad661 |
| m10_share (own row) | min 10 % in 40 samples at every corner, each side | 14.11 % | ss_m40, sample 26 | `signoff run signoff/ota_bulk.toml`, commit 18496f1 and again at 73ad661 |
| bias_loop_phase_margin (own row) | min 50 deg | 61.89 deg | ff_m40 | `signoff run`, commit 73ad661 |
| powerup_deviation (own row) | max 10 mV, each of VBP, VBN, VOUTP and VOUTN | 0.0010 mV | tt_m40 | `signoff run`, commit 73ad661 |
| powerup_current (own row) | min 3.5 uA | 7.23 uA | ff_m40 | `signoff run`, commit 73ad661 |
| isolbox_unity_gain_frequency (own row) | min 400 kHz | 508.7 kHz | ss_125 | `signoff run`, commit 73ad661 |
| isolbox_phase_margin (own row) | min 50 deg | 78.91 deg | ff_m40 | `signoff run`, commit 73ad661 |
| cm_error (stretch) | max 20 mV | 8.28 mV | ff_125 | hand run, commit 18496f1; `signoff run`, commit 73ad661 |
| cmrr (stretch) | min 60 dB | 71.23 dB, met | ff_125 | `signoff run`, commit 73ad661 |
| swing_high (stretch) | max 150 mV | 221.0 mV, missed at every corner | fs_125 | `signoff run`, commit 73ad661 |
| swing_low (stretch) | max 150 mV | 215.7 mV, missed at the ten 27 C and 125 C corners | sf_125 | `signoff run`, commit 73ad661 |
| cmfb_unity_gain_frequency (recorded) | | 630.9 to 778.7 kHz | | hand run, commit 18496f1 |
| psrr (recorded) | | 83.74 to 102.05 dB | | `signoff run`, commit 73ad661 |
| input_noise (recorded) | | 712.0 to 816.5 nV/rtHz | | `signoff run`, commit 73ad661 |
| integrated_noise (recorded) | | 239.6 to 343.5 uV | | `signoff run`, commit 73ad661 |
| settling (recorded) | | 1.441 to 2.192 us | | `signoff run`, commit 73ad661 |
| input_cm_low (recorded) | | 0.530 to 0.747 V | | `signoff run`, commit 73ad661 |
| input_cm_high (recorded) | | 1.148 V at ff_125, the sweep's end (1.2 V) at the other 14 | | `signoff run`, commit 73ad661 |

`signoff run signoff/ota_bulk.toml` at commit 73ad661 (4 min 16 s on 8 cores) ended SIGNOFF OPEN. Every row above passed as its ROW/schematic item, each row itself is open on signoff/pending because ota_bulk has no layout, and the fault unstable_bias_loop failed the item bias_loop_phase_margin/schematic as it must. The figures of the first five rows are those of the hand run at commit 18496f1 to the last digit. The area row waits for the layout. The two swing rows are stretch rows, so their misses gate nothing; they are listed on signoff/pending.

M10's share over signoff's 40 mismatch samples at each corner, both sides pooled (80 values a corner), from that run's spec/values.csv:

| corner | mean (%) | sigma (%) | least (%), sample | mean - 3 sigma (%) |
|---|---|---|---|---|
| tt_27 | 31.30 | 2.43 | 25.40 (26) | 24.03 |
| tt_m40 | 27.17 | 3.34 | 19.32 (26) | 17.16 |
| tt_125 | 33.80 | 1.67 | 29.58 (26) | 28.78 |
| ss_27 | 27.28 | 2.46 | 21.33 (26) | 19.89 |
| ss_m40 | 21.94 | 3.38 | 14.11 (26) | 11.78 |
| ss_125 | 30.94 | 1.69 | 26.69 (26) | 25.87 |
| ff_27 | 34.24 | 2.43 | 28.31 (26) | 26.95 |
| ff_m40 | 30.72 | 3.36 | 22.78 (26) | 20.63 |
| ff_125 | 35.87 | 1.66 | 31.67 (26) | 30.88 |
| sf_27 | 29.24 | 2.45 | 23.32 (26) | 21.90 |
| sf_m40 | 24.19 | 3.38 | 16.35 (26) | 14.06 |
| sf_125 | 32.55 | 1.69 | 28.32 (26) | 27.49 |
| fs_27 | 32.95 | 2.42 | 27.04 (26) | 25.69 |
| fs_m40 | 29.50 | 3.33 | 21.61 (26) | 19.50 |
| fs_125 | 34.77 | 1.67 | 30.56 (26) | 29.77 |

The cold corners bind, because M6 tracks the self-cascode least well there (the nominal share falls from 32.6 % at tt_27 to 23.8 % at ss_m40), and the samples' mean sits 1 to 2 points below the nominal figure.

The gain margin at ff_125 is 5.9 dB.

## The other benches at the 15 corners

`signoff run signoff/ota_bulk.toml`, commit 73ad661, from that run's spec/values.csv. The offset columns come from the mean minus and plus three sigma that signoff prints for each corner's 40 samples.

| corner | offset mean (mV) | offset sigma (mV) | mean +- 3 sigma (mV) | bias loop PM (deg) | power-up deviation, most (mV) | block current after the ramp (uA) | UGF with wells (kHz) | PM with wells (deg) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | -0.02 | 3.18 | -9.57 to 9.52 | 66.02 | 0.0000 | 9.70 | 607.1 | 82.61 |
| tt_m40 | 0.01 | 3.46 | -10.35 to 10.38 | 65.11 | 0.0010 | 7.90 | 711.8 | 80.99 |
| tt_125 | -0.08 | 2.58 | -7.81 to 7.65 | 67.22 | 0.0003 | 12.56 | 549.6 | 83.06 |
| ss_27 | -0.03 | 3.21 | -9.65 to 9.60 | 68.54 | 0.0000 | 10.19 | 569.1 | 83.42 |
| ss_m40 | 0.01 | 3.46 | -10.37 to 10.39 | 67.85 | 0.0000 | 8.46 | 672.5 | 82.15 |
| ss_125 | -0.06 | 2.66 | -8.05 to 7.93 | 69.54 | 0.0000 | 12.90 | 508.7 | 83.80 |
| ff_27 | -0.02 | 3.15 | -9.46 to 9.42 | 63.04 | 0.0000 | 9.02 | 666.0 | 81.25 |
| ff_m40 | 0.02 | 3.45 | -10.32 to 10.36 | 61.89 | 0.0000 | 7.23 | 782.6 | 78.91 |
| ff_125 | -0.17 | 2.48 | -7.63 to 7.28 | 65.04 | 0.0004 | 12.27 | 604.1 | 82.00 |
| sf_27 | -0.02 | 3.14 | -9.45 to 9.41 | 66.08 | 0.0000 | 9.98 | 628.5 | 82.64 |
| sf_m40 | 0.01 | 3.42 | -10.25 to 10.28 | 65.22 | 0.0000 | 8.22 | 738.9 | 81.19 |
| sf_125 | -0.06 | 2.55 | -7.70 to 7.58 | 67.38 | 0.0003 | 12.74 | 571.3 | 82.93 |
| fs_27 | -0.02 | 3.21 | -9.67 to 9.62 | 65.91 | 0.0000 | 9.32 | 590.1 | 82.48 |
| fs_m40 | 0.01 | 3.48 | -10.44 to 10.47 | 64.97 | 0.0000 | 7.51 | 692.2 | 80.59 |
| fs_125 | -0.12 | 2.60 | -7.91 to 7.67 | 67.12 | 0.0000 | 12.33 | 530.7 | 83.14 |

The offset's sigma is 2.5 to 3.5 mV, largest at the cold corners where gm/ID of the loads is highest, and the mean stays within 0.2 mV of zero. The plan's Pelgrom sum gives 3.02 mV at tt_27, 3.28 mV at ss_m40, 2.33 mV at ff_125 and 3.34 mV at fs_m40 (`python3 sizing/ota_bulk_hand.py --corners tt_27,ss_m40,ff_125,fs_m40`, commit c40f5c2), 4 to 6 % under the samples' sigma at the same corners (3.18, 3.46, 2.48 and 3.48 mV), because it leaves out everything after the first stage.

The block starts at every corner within about 2 us of the end of the ramp, at 0.5 to 0.6 V of VDD, and every node then sits within 1 uV of its operating point. The wells' 1.46 pF on each V1 costs 2.4 to 5.0 deg of phase margin and moves the unity-gain frequency by 0.2 to 2 %. At 1 V of reverse bias the same wells give 1.09 pF, so the bench is on the heavy side. The planned layout, with two shared wells for each V1 net, would give about 0.97 to 1.26 pF.

| corner | CMRR (dB) | PSRR (dB) | noise at 1 kHz (nV/rtHz) | noise 1 Hz to 1 MHz (uV) | settling (us) | high headroom (mV) | low headroom (mV) | input CM low (V) | input CM high (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 83.71 | 95.34 | 785.3 | 290.3 | 1.926 | 203.5 | 162.9 | 0.626 | 1.200 |
| tt_m40 | 85.64 | 98.23 | 740.5 | 246.0 | 1.583 | 210.3 | 128.1 | 0.635 | 1.200 |
| tt_125 | 78.22 | 89.43 | 773.7 | 331.9 | 2.059 | 220.5 | 215.2 | 0.721 | 1.200 |
| ss_27 | 83.13 | 92.75 | 816.5 | 289.4 | 2.016 | 204.7 | 163.2 | 0.559 | 1.200 |
| ss_m40 | 84.59 | 94.81 | 766.9 | 243.0 | 1.587 | 213.8 | 128.5 | 0.530 | 1.200 |
| ss_125 | 80.79 | 90.30 | 806.9 | 334.8 | 2.192 | 220.3 | 215.3 | 0.717 | 1.200 |
| ff_27 | 84.12 | 97.64 | 751.4 | 289.0 | 1.770 | 203.7 | 162.5 | 0.676 | 1.200 |
| ff_m40 | 87.45 | 102.05 | 712.0 | 246.8 | 1.441 | 207.5 | 127.8 | 0.693 | 1.200 |
| ff_125 | 71.23 | 83.74 | 772.6 | 331.4 | 1.893 | 219.7 | 214.1 | 0.747 | 1.148 |
| sf_27 | 83.66 | 94.79 | 767.8 | 282.8 | 1.860 | 202.9 | 163.2 | 0.603 | 1.200 |
| sf_m40 | 85.41 | 97.20 | 726.3 | 239.6 | 1.478 | 211.3 | 128.6 | 0.599 | 1.200 |
| sf_125 | 80.34 | 91.38 | 745.6 | 320.9 | 1.999 | 219.4 | 215.7 | 0.716 | 1.200 |
| fs_27 | 83.85 | 95.96 | 801.5 | 297.2 | 1.972 | 204.1 | 162.5 | 0.645 | 1.200 |
| fs_m40 | 86.17 | 99.49 | 753.7 | 251.8 | 1.640 | 209.2 | 127.6 | 0.662 | 1.200 |
| fs_125 | 74.84 | 86.09 | 809.3 | 343.5 | 2.110 | 221.0 | 214.3 | 0.730 | 1.200 |

The stretch and recorded rows are measured on the schematic and gate nothing. What they show:

- The swing misses both stretch rows. The upper half-gain level is 203 to 221 mV below VDD at every corner. The lower one is 128 mV above ground at the -40 C corners and 162 to 216 mV at 27 C and 125 C. The plan expected the self-cascode to miss the low side too.
- Under a large differential output the CMFB lifts the output common mode, because its pMOS pair follows the lower output. In the settle bench at tt_27 the output common mode rises from 0.603 V to 0.728 V for a 0.4 V differential output, and the loop bench with its probe sources at the step's final values crosses unity at 291 kHz instead of 603 kHz (tests/test_ota_bulk_large_signal.py). That is why the settling time is about 1.9 us and not the 1.2 us that the small-signal crossover gives. It is listed on signoff/pending as a design point.
- The gain row holds for input common modes from 0.53 to 0.75 V (by corner) up to 1.2 V. Below the low edge the output common mode runs towards the top rail (1.05 V at a shift of -0.43 V at tt_27), because the CMFB's loop gain is only a few dB. An input common mode of 0 V is never reached, because the output common mode goes up as the shift goes down.
- The input noise is dominated by M1, M2 and M3. The flicker corner is 8.9 kHz at tt_27 (6.7 to 12.4 kHz over the corners, from the densities at 1 kHz and 100 kHz), and at 100 kHz M1 to M3 give 91 % of the noise power, flicker 8.5 %, the cross-forward stage 1.3 % and the output stage and CMFB under 0.1 % (a run of the noise bench at tt_27 with ngspice's noise of each device, not kept).

## How the sizes were chosen

The first stage is the committed ota_bulk_stage1. The rest started from the plan's budget: 0.4 uA per side in the cross-forward stage, a third of the output current in M10, M9 ten times M8 at M8's length, and Cc of about 1.1 pF. Every attempt is kept in sizing/attempts/ota_bulk/ and can be rerun with `python3 sizing/ota_bulk_hand.py --sizes sizing/attempts/ota_bulk/attemptN.sizes.yaml`, and its bias loop with `python3 sizing/ota_bulk_bias_loop.py --sizes ...`. Attempts 1 to 10 ran at commit 18496f1, attempts 11 and 12 at commit e5c5bb3.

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
| committed | 10 with MT3 at 0.15/10 um and CT 22 by 22 um | 60.91 | 507.5 | 75.95 | 13.40 | 8.28 | 23.75 | 61.89 |
| 11 | committed with M9 at 400/2 um | 61.26 | 515.9 | 70.78 (ff_125) | 14.60 | 21.45 (ss_125) | 18.19 | |
| 12 | committed with M9 at 100/0.5 um | 60.92 | 507.8 | 78.45 (fs_125) | 13.40 | 9.15 (ss_m40) | 31.83 (ss_125) | |

Unless the table says otherwise, the least gain is at ff_125, the least UGF and the greatest supply at ss_125, the least CM phase margin at tt_125, the greatest CM error at ff_125, the least M10 share at ss_m40 and the least bias phase margin at ff_m40. The differential phase margin stayed between 82 and 87 deg in every attempt, so the 0.53 pF of M6, M8 and M9 gate on each V1 (tt and 27 C) did not call for the fallback of a replica-biased cascode.

What the attempts showed:

- The common-mode phase margin is set by the output stage's own common-mode response. At common mode, Cc couples the output into V1, and since M7 carries about 1.5 times the self-cascode's current, M7's path wins and the coupling is positive. Less M7 current (attempts 9 and 10) raised the least CM phase margin from 56 to 68 to 74 deg, and a bigger CMFB tail (attempt 4) raised it by 4 deg, because M10's gates are a fixed load on CMFB_OUT. Halving the tail (attempt 3) lost 6 deg and missed the row.
- M10 must have M8's length. At 3/1 um (attempt 7) its current no longer follows M8's, the CMFB's balanced level misses what M10 needs, the output common mode moves 46 mV at fs_125, and the input common mode and M1's current move with it, so the unity-gain frequency falls to 372 kHz.
- Cc of 26 by 26 um gains 8 % of unity-gain frequency over 27 by 27 um (attempt 6), and is still close to the plan's 1.1 pF.
- A wider M9 lifts the gain a little and centres the output common mode (attempts 5, 8 and 11), but it costs supply current and area.
- The bias loop lost phase margin when the CMFB tail doubled the gate load on VBP (attempts 4 and 8 to 10). A smaller MT3 and a larger CT moved it back to 62 deg. Doubling MT5 instead gave 62 deg too, but at 0.34 uA more supply.

## The quarter-width cross-coupled pair

tests/cases/schematic/quarter.sizes.yaml is the committed sizes file with one unit of M3A and of M3B. `python3 xschem/draw_ota_bulk_stage1.py --sizes tests/cases/schematic/quarter.sizes.yaml --out build/quarter/xschem/ota_bulk_stage1.sch` draws that stage, and `python3 sizing/ota_bulk_hand.py --sizes tests/cases/schematic/quarter.sizes.yaml --stage build/quarter/xschem/ota_bulk_stage1.sch --build build/quarter/run` runs it (commit 18496f1). A1 drops to -3.9 to -6.2 dB, so the gain falls by 10.5 dB at ff_125 (to 50.43 dB) and by 21.4 dB at tt_27 (to 53.96 dB). The gain row then fails at 10 of the 15 corners, least 50.42 dB at fs_125. It still holds at the five -40 C corners (55.14 to 56.48 dB). The quartered design also draws 16.65 uA at ss_125, over the supply row, because V1 rises once M2 takes most of M3's share of I1. The good design's 5.9 dB of gain margin at ff_125 is below the 10.5 dB that the fault costs there, so the planted fault (not built yet) will be caught by the gain row.

## M10's drain voltage

The plan asks that M10 sit in saturation at the CMFB's output level (design review T2). CMFB_IN sits within 12 mV of V1 at every corner, so M10 is in weak inversion like M8 and carries W10/W8 of M8's current. Its drain is the self-cascode's middle node, though, which sits at about 2.9 UT (58 mV at ff_m40 to 104 mV at ss_125). That is 0.62 to 0.72 of PSP's vdss, so M10 is not saturated in PSP's terms, and its gds (3.1 uS at tt and 27 C) adds to M8's in the cascode's source. The middle node is V1 less M9's gate voltage at the whole output current, so only a stronger M9 lifts it. Attempt 5 (M9 at 200/2 um) gives 0.78 to 0.87 of vdss, attempt 11 (400/2 um) gives 0.98 to 1.07 with 0.35 dB more gain at ff_125, 14.6 uA at ss_125 and 1600 um2 of M9 gate, and attempt 12 (a shorter M9) gives 0.46 to 0.74. The gain row holds with 5.9 dB to spare at ff_125 as the design stands, so we keep M9 at 100/2 um and list the point on signoff/pending.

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
