Settling of ota_bulk at unity feedback: a 0.4 V differential step to within 1 % (4 mV) of its final value
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3 step=0.4 delay=1u

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* The shared feedback network with a step source in series in each path, in antiphase. The DC values are
* the steps' final values, which op uses, and the transient starts from the PWL's value at 0.
VSHP fp voutp {shift}
VSHN fn voutn {shift}
VSTP inn fp dc {-step/2} pwl(0 0 {delay} 0 {delay + 1n} {-step/2})
VSTN inp fn dc {step/2} pwl(0 0 {delay} 0 {delay + 1n} {step/2})

.control
let delay = 1u
let window = 10u
let band = 4m

* final value
op
let final = v(voutp) - v(voutn)
set final_plot = $curplot
print final

tran 2n 11u 0 5n
let distance = abs(v(voutp) - v(voutn) - {$final_plot}.final)
meas tran settled_at when distance=$&band cross=last from=$&delay
let t_settle_us = 1e6 * (settled_at - delay)
let left_at_end = distance[length(distance) - 1]

* A response that is outside the band at the end, or left it in the last quarter of the window, has not
* settled, so it prints no figure.
if left_at_end lt band and settled_at lt delay + 0.75 * window
  print t_settle_us
else
  echo "note: the output had not settled by the end of the window"
  print left_at_end settled_at
end
.endc
.end
