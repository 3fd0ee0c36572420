Differential loop gain of ota_bulk at unity feedback with the isolated wells' junction capacitance on V1P and V1N
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* Isolated wells of the drawn first stage: the p-wells of M2A and M3B are on V1P, those of M2B and M3A on V1N,
* and every n-well ring with its nBuLay on VDD. Extraction drops that junction, so it is added here on the
* block's inner nets. A misspelt inner node would be a new floating node, which ngspice reports as a singular
* matrix, so the run fails.
* Generated in part: the two values below are typed from the cap_ff column that
* `python3 benches/ota_bulk/isolbox_wells.py build/gds/ota_bulk_stage1.gds` prints (6 wells on each net,
* 961.45 um2, 507.84 um). They are the kit's isolbox capacitance at zero bias. V1 sits about 1 V below VDD,
* where the junction gives about three quarters of it, so this stand-in is on the heavy side.
.param cwell_v1p=1143.49f cwell_v1n=1143.49f
CWP xdut.v1p vdd {cwell_v1p}
CWN xdut.v1n vdd {cwell_v1n}

* Feedback network shared with the other closed-loop benches: each output returns to the opposite input
* through a 0.3 V shift, so the inputs sit 0.3 V above the outputs. Each path is broken at its input end by
* a series voltage source and a shunt current source for the two injections.
VSHP fp voutp {shift}
VSHN fn voutn {shift}
VTP inn fp dc 0 ac 0
VTN inp fn dc 0 ac 0
ITP 0 fp dc 0 ac 0
ITN 0 fn dc 0 ac 0

.control
op
let vout_cm_v = (v(voutp) + v(voutn)) / 2
print vout_cm_v

* voltage injection, antiphase in the two paths so that the common-mode loop is left alone
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
ac dec 40 0.1 100meg
let tv = -(v(fp) - v(fn)) / (v(inn) - v(inp))
set voltage = $curplot

* current injection, also in antiphase
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 1
alter itn acmag = 1
alter itn acphase = 180
ac dec 40 0.1 100meg
let idiff = i(vtp) - i(vtn)
let ti = -(idiff + 2) / idiff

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
