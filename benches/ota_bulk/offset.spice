Input-referred offset of ota_bulk at unity feedback
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* the shared feedback network, closed
VSHP inn voutp {shift}
VSHN inp voutn {shift}

.control
op
* The loop puts on the inputs what balances the block, to within the loop gain of about 60 dB.
let vos_mv = 1e3 * (v(inp) - v(inn))
let vout_cm_v = (v(voutp) + v(voutn)) / 2
print vos_mv vout_cm_v
.endc
.end
