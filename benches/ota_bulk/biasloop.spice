Loop gain of ota_bulk's bias generator, broken at the gate of MT3, with the block at unity feedback
* biasloop.py supplies the corner, the models and a copy of the cell's netlist in which MT3's gate is the extra
* port G3, so that the probe can sit between the IBIAS node and that gate with every real load in place.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias g3 ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p
VSHP inn voutp {shift}
VSHN inp voutn {shift}

* the probe: a series voltage source and a shunt current source where the IBIAS node meets MT3's gate
VTB g3 ibias dc 0 ac 0
ITB 0 ibias dc 0 ac 0

.control
op
alter vtb acmag = 1
ac dec 40 1 1g
let tv = -v(ibias) / v(g3)
set voltage = $curplot

alter vtb acmag = 0
alter itb acmag = 1
ac dec 40 1 1g
let ti = -(i(vtb) + 1) / i(vtb)

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = {$voltage}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf_deg find loop_deg when loop_db=0
let ugf_khz = ugf_hz / 1e3
let phase_margin_deg = 180 + phase_at_ugf_deg
print ugf_khz phase_margin_deg
.endc
.end
