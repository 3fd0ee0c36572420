Supply rejection of ota_bulk at 10 Hz, open loop at AC and unity feedback at DC
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

* VREF, VREFIN and IBIAS come from outside the block, so only the VDD source carries the AC.
VDD vdd 0 dc {vdd} ac 0
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* The shared feedback network closes through 1 GH inductors, so the operating point is that of unity
* feedback, and the 1 F capacitors from the drive sources take the inputs over above a few millihertz.
VSHP fp voutp {shift}
VSHN fn voutn {shift}
LFP fp inn 1g
LFN fn inp 1g
CDP inp dp 1
CDN inn dn 1
VDP dp 0 dc 0 ac 0
VDN dn 0 dc 0 ac 0

.control
op

* differential drive
alter vdp acmag = 0.5
alter vdn acmag = 0.5
alter vdn acphase = 180
ac dec 10 1 100
let differential = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
set differential_plot = $curplot

* supply drive, inputs held
alter vdp acmag = 0
alter vdn acmag = 0
alter vdd acmag = 1
ac dec 10 1 100
let supply = (v(voutp) + v(voutn)) / 2 / v(vdd)
let rejection_db = db({$differential_plot}.differential / supply)
meas ac psrr_db find rejection_db at=10
.endc
.end
