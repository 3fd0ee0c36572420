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

**Bias generator.** MT1 is a copy of M1 (20/2 um, 4 fingers) with its bulk on VREFIN, its drain on the diode MT4 (node VBN, near V1 in voltage, so MT1 sees M1's drain-source voltage within 0.15 V). MT2 mirrors MT4 and must sink exactly IBIAS. The IBIAS node is the loop's comparison node, and it drives MT3, which pulls VBP down against the diode MT5. A rise of VBP cuts MT1's current, VBN falls, MT2 sinks less, the IBIAS node rises and MT3 pulls VBP back. In balance MT1 carries IBIAS times W4/W2 = 0.7 uA, so M1A and M1B carry about 0.7 uA when the input common mode equals VREFIN. The IBIAS node is the dominant pole of that loop, so CT (cap_cmim, 22 by 22 um, 0.73 pF) sits on it, and MT3 is kept at the kit's least width (0.15/10 um) to lower its gain. While IBIAS flows, MT2 can only balance it once MT1 conducts, and until then the IBIAS node rises and MT3 pulls VBP down, so we expect no state at zero current. The power-up bench, which is not built yet, must show it.

## Sizes

The committed sizes are in blocks/ota_bulk.sizes.yaml, written by hand. The operating point is from `python3 sizing/ota_bulk_hand.py --devices` at commit 18496f1 (the device table is printed by default now), at tt and 27 C.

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

The op bench reads M9's and M10's currents by device name (`@n.xdut.xm10a.nsg13_lv_nmos[ids]`), which signoff keeps only in a schematic run. It must read them another way before the layout lands, and signoff/pending says so.

The hand run, sizing/ota_bulk_hand.py, runs the three benches with ngspice on xschem's netlist build/netlist/ota_bulk.spice (`make netlists`) at the 15 corners, four at a time, and sizing/ota_bulk_hand.spice for the operating point of every transistor and the stage gains A1, A2 and k, which it measures with a differential AC drive in the feedback network. It prints one table, then the worst figure of each row that the benches give, with the limit and "met" or "not met", and then the operating point of each device (ID, gm, gmb, gds, gm/ID, VGS, VDS, PSP's vdss and the gate capacitance with overlaps). With `--sizes FILE` it writes that file's sizes into both schematics under its build folder and netlists them with xschem first. sizing/ota_bulk_bias_loop.py breaks the bias loop at MT3's gate in a copy of the same netlist and prints its phase margin at every corner.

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
| m10_share (own row) | min 10 % in 40 samples at every corner, each side | 14.11 % | ss_m40, sample 26 | `signoff run signoff/ota_bulk.toml`, commit 18496f1 |
| cm_error (stretch) | max 20 mV | 8.28 mV | ff_125 | hand run, commit 18496f1 |
| cmfb_unity_gain_frequency (recorded) | | 630.9 to 778.7 kHz | | hand run, commit 18496f1 |

`signoff run signoff/ota_bulk.toml` at commit 18496f1 (2 min 45 s on 8 cores) ended SIGNOFF OPEN, with every row above passing as its ROW/schematic item at the same figures as the hand run, and each row itself open on signoff/pending because ota_bulk has no layout. The rows offset and area have no bench or layout yet, and the stretch rows cmrr, psrr, noise, settle, swing and dcsweep have no bench yet.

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

The gain margin at ff_125 is 5.9 dB. The bias loop's phase margin from `python3 sizing/ota_bulk_bias_loop.py` at commit 18496f1 is 61.89 deg at ff_m40 and 61.9 to 69.5 deg over the 15 corners. That row of our own (at least 50 deg) is not in signoff/ota_bulk.toml yet.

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

tests/test_ota_bulk_benches.py and tests/test_ota_bulk_hand.py run the benches with ngspice on xschem's netlist at tt and 27 C and hold each kind of figure to a second measurement:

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

At tt and 27 C the loop bench and the open loop agreed to 0.01 dB and 0.1 %, and the cmloop bench and its opened loop to 0.01 dB and 0.3 %, when the tests were written (commit 5e823cc, same sizes as committed). A stand-in whose loop gain is 0.5 must make the loop bench fail, because it never crosses unity.

## Rules for the parts still to come

| part | rule | why |
|---|---|---|
| bias generator | An own row at all 15 corners holds the phase margin of the loop of MT1 to MT5 at 50 degrees or more, and a VDD ramp from 0 V in unity feedback after which VBP and both outputs settle to their operating-point values. | The operating point still solves while that loop oscillates, and no other bench reads VBP in the time domain or starts from 0 V. The hand probe gives 61.9 deg at least. |
| sizer | G1 = gm2 + gmb2 + gds1 + gds2 + gds3 - gm3 - gmb3, with gmb2 also in the positive part of m1, in the denominator of alpha and in the mismatch sigma, and I2 solved at VBS = V1. | M2's bulk is on its own drain. Without gmb2 the margin at tt and 27 C reads -3.8 % where the bench reads +10.2 % (doc/ota_bulk_stage1.md). |
| benches and sizing runs | Every bench and sizing run instantiates the subcircuit that xschem writes from the block's schematic (`analogsizer netlist`, build/netlist/), never a copy of its devices typed into a deck. A run with other sizes writes them into a copy of the schematic and netlists that, as sizing/stage1_hand.py and sizing/ota_bulk_hand.py do. | The circuit is then written once, and a deck can't drift from the schematic that layout and LVS are held to. |
| crossing study | Every crossing runs the loop, cmloop, stage1 and op benches and compares all their binding figures with the specification. | The op bench alone can't see a MIM capacitor, the loop gain or the first-stage margin, so a crossing would pass whatever its phase margin. |
| layout | The op bench must read M9's and M10's currents without device names, and the layout must keep the CMFB's MC4 as a copy of M2 in its own isolated p-well with its bulk on its drain. | signoff renumbers extracted devices, and the CMFB's balanced level follows V1 only while MC4 is a copy of M2. |
