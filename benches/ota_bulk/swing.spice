Output swing of ota_bulk: the levels of VOUTP where its open-loop incremental gain falls to half its peak
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb_out cmfb_in ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* inputs at VREF plus the shift, with a differential source between them
VCM cm 0 {vdd/2 + shift}
VD vd 0 0
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5

* CMFB_IN follows CMFB_OUT for the operating point and is held at that level for the sweep. With the CMFB
* closed, its pMOS pair follows the lower output, so it holds the falling output near VREF until CMFB_OUT
* reaches ground, and the low level would be the CMFB's rather than the output stage's.
ELOOP cmfb_in hold cmfb_out 0 1
VHOLD hold 0 0

.control
op
let held = v(cmfb_out)
alter eloop gain = 0
alter vhold dc = $&held

* The whole output range spans well under a millivolt of input. The first stage moves only millivolts
* between the two half-gain levels (stage1_span_mv), so the transfer is the output stage's.
dc vd -3m 3m 1u
let gain = deriv(v(voutp))
let peak = vecmax(gain)
let half = peak / 2
let at_peak = vecmax((gain ge peak) * (v(vd) + 1)) - 1

* half-gain levels on either side of the peak
meas dc low_vd when gain=half rise=last to=$&at_peak
meas dc high_vd when gain=half fall=1 from=$&at_peak
meas dc low_v find v(voutp) when gain=half rise=last to=$&at_peak
meas dc high_v find v(voutp) when gain=half fall=1 from=$&at_peak
let stage1 = v(xdut.v1p) - v(xdut.v1n)
meas dc stage1_span pp stage1 from=$&low_vd to=$&high_vd

let high_headroom_mv = 1e3 * (v(vdd)[0] - high_v)
let low_headroom_mv = 1e3 * low_v
let stage1_span_mv = 1e3 * stage1_span
print peak high_headroom_mv low_headroom_mv stage1_span_mv
.endc
.end
