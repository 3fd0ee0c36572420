Common-mode gain of ota_bulk with both inputs on one source, second measurement of the cmrr bench
* The inputs sit at the op bench's input common mode, which the test passes in as vin_cm, and nothing else
* closes round the block, so it stays balanced without the feedback network.

.param iref=0.5u

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 in in voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

VIN in 0 dc {vin_cm} ac 1

.control
op
ac dec 10 1 100
let common_db = db((v(voutp) + v(voutn)) / 2 / v(in))
meas ac cm_gain_db find common_db at=10
.endc
.end
