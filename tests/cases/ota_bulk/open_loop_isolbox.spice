Open-loop differential gain of ota_bulk with the isolated wells' capacitance on V1P and V1N, second simulation of the loop_isolbox bench
* The feedback network of the loop bench closes through 1 GH inductors, so the operating point is the loop
* bench's, and 1 F capacitors from the AC sources take the inputs over above a few millihertz.
* The test supplies cwell_v1p and cwell_v1n from the loop_isolbox bench, and the run fails without them.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p
CWP xdut.v1p vdd {cwell_v1p}
CWN xdut.v1n vdd {cwell_v1n}

VSHP fp voutp {shift}
VSHN fn voutn {shift}
LFP fp inn 1g
LFN fn inp 1g
CDP inp dp 1
CDN inn dn 1
VDP dp 0 dc 0 ac 0.5
VDN dn 0 dc 0 ac 0.5 180

.control
op
ac dec 40 0.1 100meg
let gain = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac open_dc_gain_db find gain_db at=1
meas ac open_ugf_hz when gain_db=0
meas ac open_phase_at_ugf_deg find gain_deg when gain_db=0
.endc
.end
