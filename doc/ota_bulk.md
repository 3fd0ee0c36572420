# The bulk-driven OTA

The block is the pseudo-differential bulk-driven OTA of the reference chapter (Pseudo-Differential Bulk-Driven OTA with Enhanced DC-gain, sections 4.2.1 to 4.2.5), mirrored for SG13G2's p-substrate. A pMOS pair takes the input on its n-wells, diode loads and a cross-coupled nMOS pair set the first-stage gain, a cross-forward stage drives a class-AB output stage, Miller capacitors compensate it, and a CMFB amplifier and a bias generator complete it. The specification is signoff/ota_bulk.limits.toml.

Only the first stage, ota_bulk_stage1, is drawn so far. doc/ota_bulk_stage1.md describes it and the run that sized it. The rest of the block is listed in signoff/pending, part by part.

## Rules for the parts still to come

These came out of a second reading of the plan. Each part must meet its rule when it is built, and the row for it stays on signoff/pending until then.

| part | rule | why |
|---|---|---|
| output stage and CMFB | CMFB_IN drives the gates of a matched pair of gate-driven output devices in parallel with M7 or M8, and never a well or a bulk. The pair's polarity and current share are stated, and its current, gds and capacitance go into the supply budget, into A2 and into the sizer's block description. | CMFB_OUT sits near 0.6 V. An sg13_lv_pmos of 20 um by 2 um with its n-well at 0.6 V passes 6.7 uA through the well at ff and 125 C (sizing/cmfb_well_bias.spice), against a 1.5 uA CMFB amplifier and a 15 uA supply limit. |
| output stage | A2 of at least 55 dB less A1 at every corner, which is 46.9 dB at ff and 125 C with the committed first stage (A1 = 8.1 dB there). This is shown by corner simulation before the output stage is laid out. The plan's stage without a cascode gives at most 44.1 dB (L7 = L8 = 10 um), so M8 needs a cascode or the cross-forward gain k must reach about 4.7. | doc/ota_bulk_stage1.md, "Gain and margin together". |
| bias generator | An own check at all 15 corners holds the phase margin of the loop of MT1 to MT5 at 50 degrees or more, and a VDD ramp from 0 V in unity feedback after which VBP and both outputs settle to their operating-point values. | The operating point still solves while that loop oscillates, and no other bench reads VBP in the time domain or starts from 0 V. |
| sizer | G1 = gm2 + gmb2 + gds1 + gds2 + gds3 - gm3 - gmb3, with gmb2 also in the positive part of m1, in the denominator of alpha and in the mismatch sigma, and I2 solved at VBS = V1. | M2's bulk is on its own drain. Without gmb2 the margin at tt and 27 C reads -3.8 % where the bench reads +10.2 % (doc/ota_bulk_stage1.md). |
| benches and sizing runs | Every bench and sizing run instantiates the subcircuit that xschem writes from the block's schematic (`analogsizer netlist`, build/netlist/), never a copy of its devices typed into a deck. A run with other sizes writes them into a copy of the schematic and netlists that, as sizing/stage1_hand.py does. | The circuit is then written once, and a deck can't drift from the schematic that layout and LVS are held to. |
| crossing study | Every crossing runs the loop, cmloop, stage1 and op benches and compares all their binding figures with the specification. | The op bench alone can't see a MIM capacitor, the loop gain or the first-stage margin, so a crossing would pass whatever its phase margin. |
