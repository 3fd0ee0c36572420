Power-up of ota_bulk at unity feedback from a VDD ramp, against its operating point at full VDD
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

* The operating point takes the DC value, and the transient ramps from 0 V at 1 us to full VDD at 11 us.
VDD vdd 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})

* references at their nominal fractions of the ramped supply
EREF vref 0 vdd 0 0.5
EREFIN vrefin 0 vdd 0 0.75

* IBIAS comes from the chip's bias distribution on the same VDD, so it rises with the supply in proportion.
* A fixed 0.5 uA out of a 0 V supply would drive the IBIAS node far below ground.
GIBIAS vdd ibias vdd 0 {iref/vdd}

* the block's own supply current, IBIAS excluded
VBLOCK vdd vblock 0

XDUT vblock 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* The shared feedback network, closed. The 0.3 V shift is 0.25 VDD, so it follows the supply too.
ESHP inn voutp vdd 0 {shift/vdd}
ESHN inp voutn vdd 0 {shift/vdd}

.control
op
let vbp_op = v(xdut.vbp)
let vbn_op = v(xdut.vbn)
let voutp_op = v(voutp)
let voutn_op = v(voutn)
let block_op_ua = 1e6 * i(vblock)
print block_op_ua
set operating = $curplot

* Every node starts at 0 V. The slowest corner comes within 0.1 mV of its operating point 2 us after the
* ramp ends, and 30 us leaves 19 us.
tran 10n 30u uic
meas tran vbp_end find v(xdut.vbp) at=30u
meas tran vbn_end find v(xdut.vbn) at=30u
meas tran voutp_end find v(voutp) at=30u
meas tran voutn_end find v(voutn) at=30u
meas tran block_end find i(vblock) at=30u

* one line per node, each judged
let deviation_vbp = 1e3 * abs(vbp_end - {$operating}.vbp_op)
let deviation_vbn = 1e3 * abs(vbn_end - {$operating}.vbn_op)
let deviation_voutp = 1e3 * abs(voutp_end - {$operating}.voutp_op)
let deviation_voutn = 1e3 * abs(voutn_end - {$operating}.voutn_op)
echo "deviation_mv = $&deviation_vbp"
echo "deviation_mv = $&deviation_vbn"
echo "deviation_mv = $&deviation_voutp"
echo "deviation_mv = $&deviation_voutn"
let block_ua = 1e6 * block_end
print block_ua
.endc
.end
