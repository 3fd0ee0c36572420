Common-mode loop of ota_bulk opened between CMFB_OUT and CMFB_IN, second simulation of the cmloop bench
* A 1 GH inductor closes the loop at DC, so the operating point is the cmloop bench's, and a 1 F capacitor
* from the AC source takes M10's gates over above a few millihertz. CMFB_IN drives gates only, so the
* voltage ratio is the loop gain.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb_out cmfb_in ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

VSHP inn voutp {shift}
VSHN inp voutn {shift}

LCM cmfb_out cmfb_in 1g
CCM cmfb_in drive 1
VCM drive 0 dc 0 ac 1

.control
op
ac dec 40 0.1 100meg
let gain = -v(cmfb_out) / v(cmfb_in)
let gain_db = db(gain)
let gain_deg = 180 / pi * cph(gain)
meas ac open_dc_gain_db find gain_db at=1
meas ac open_ugf_hz when gain_db=0
meas ac open_phase_at_ugf_deg find gain_deg when gain_db=0
.endc
.end
