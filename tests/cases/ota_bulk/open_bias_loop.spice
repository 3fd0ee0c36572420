Bias loop of ota_bulk opened at the gate of MT3, second simulation of the bias-loop probe
* A 1 GH inductor closes the loop at DC, so the operating point is the probe's, and a 1 F capacitor from the
* AC source takes MT3's gate over above a few millihertz. The gate draws no current, so the voltage ratio is
* the loop gain.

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

LB ibias g3 1g
CB g3 drive 1
VB drive 0 dc 0 ac 1

.control
op
ac dec 40 1 1g
let gain = -v(ibias) / v(g3)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac open_dc_gain_db find gain_db at=1
meas ac open_ugf_hz when gain_db=0
meas ac open_phase_at_ugf_deg find gain_deg when gain_db=0
.endc
.end
