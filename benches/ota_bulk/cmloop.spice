Common-mode loop gain of ota_bulk, by Middlebrook's method between CMFB_OUT and CMFB_IN, differential loop closed
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb_out cmfb_in ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* the shared feedback network, closed
VSHP inn voutp {shift}
VSHN inp voutn {shift}

* the probe: a series voltage source and a shunt current source where the CMFB output meets M10's gates
VTC cmfb_in cmfb_out dc 0 ac 0
ITC 0 cmfb_out dc 0 ac 0

.control
op
let cmfb_v = v(cmfb_out)
print cmfb_v

alter vtc acmag = 1
ac dec 40 0.1 100meg
let tv = -v(cmfb_out) / v(cmfb_in)
set voltage = $curplot

alter vtc acmag = 0
alter itc acmag = 1
ac dec 40 0.1 100meg
let ti = -(i(vtc) + 1) / i(vtc)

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
