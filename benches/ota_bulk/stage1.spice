First-stage margin and hysteresis of ota_bulk_stage1, open loop
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk_stage1.

.param vcm=0.9 iside=0.7u ioffset=0

VDD vdd 0 {vdd}
VINP vinp 0 {vcm}
VINN vinn 0 {vcm}
VREFIN vrefin 0 {vcm}

* bias replica of M1 (M1's size in blocks/ota_bulk.sizes.yaml), standing in for the bias generator
XMR vbp vbp vdd vrefin sg13_lv_pmos w=19.28u l=2u ng=4 mm_ok=0
IREF vbp 0 {iside}

XDUT vdd 0 vbp vinp vinn v1p v1n ota_bulk_stage1

* The inductor is an integrating servo on V1P - V1N. It holds the split at zero at DC, and its loop rolls
* off at 1 / (2 pi L Gdm), below 1 mHz for any Gdm above 0.16 fS. At 1 Hz its admittance is imaginary, so
* the real parts read below are the stage's alone. RSERVO opens the servo for the DC sweeps.
LSERVO v1p servo 1e15
RSERVO servo v1n 1m

* test currents: AC into each node, a DC sweep from V1N into V1P, and a fixed offset
IDP 0 v1p dc 0 ac 1
IDN 0 v1n dc 0 ac 1 180
IDIFF v1n v1p dc 0
IOFFSET v1n v1p dc {ioffset}

.control
op
let split_servo_mv = 1e3 * (v(v1p) - v(v1n))
let v1_v = (v(v1p) + v(v1n)) / 2
let vbp_v = v(vbp)
print split_servo_mv v1_v vbp_v

* differential and common-mode conductance at 1 Hz
ac lin 1 1 1
let gdm = real(2 / (v(v1p) - v(v1n)))
set differential = $curplot
alter idn acphase = 0
ac lin 1 1 1
let gcm = real(2 / (v(v1p) + v(v1n)))
let gdm = {$differential}.gdm
let margin_pct = 200 * gdm / (gdm + gcm)
let gdm_us = 1e6 * gdm
let gcm_us = 1e6 * gcm
print gdm_us gcm_us margin_pct

* Servo off, sweep up and then down. The default reltol leaves about 0.2 mV between the two directions
* of a healthy stage, so the sweeps run at a tighter one.
alter rservo resistance = 1e18
option reltol=1e-6 vntol=1e-9
dc idiff -300n 300n 2n
let up = v(v1p) - v(v1n)
meas dc split_open_v find up at=0
set rising = $curplot
dc idiff 300n -300n -2n
let falling = v(v1p) - v(v1n)
let up = {$rising}.up
let down = falling
let points = length(up)
let k = 0
while k < points
  let down[k] = falling[points - 1 - k]
  let k = k + 1
end
let hysteresis_mv = 1e3 * maximum(abs(up - down))
print hysteresis_mv
.endc
.end
