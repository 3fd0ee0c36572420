Incremental gain of ota_bulk's VOUTP by .ac on a grid of differential inputs, second measurement of swing
* The circuit is the swing bench's, CMFB_IN held at the level that CMFB_OUT takes at the operating point.
* Each point prints VOUTP's DC level, carried into the AC results by BOUT, and its gain from VD.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb_out cmfb_in ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

VCM cm 0 {vdd/2 + shift}
VD vd 0 dc 0 ac 1
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5

ELOOP cmfb_in hold cmfb_out 0 1
VHOLD hold 0 0

VUNIT unit 0 dc 0 ac 1
BOUT level 0 v = v(unit) * v(voutp)

.control
op
let held = v(cmfb_out)
alter eloop gain = 0
alter vhold dc = $&held

setplot const
let input = -300u
while input le 300.1u
  alter vd dc = $&const.input
  ac lin 1 1 1
  let level = real(v(level))
  let gain = real(v(voutp))
  echo "grid $&const.input $&level $&gain"
  destroy all
  let const.input = const.input + 5u
end
.endc
.end
