Input-referred noise of ota_bulk integrated by ngspice itself, second measurement of the noise bench
* The test passes in the loop bench's crossover as ugf_hz. At 400 points a decade ngspice's inoise_total
* overstates the band above the dominant pole by only 0.6 % of the power.

.param iref=0.5u shift=0.3
.csparam stop_hz={ugf_hz}

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

VSHP fp voutp {shift}
VSHN fn voutn {shift}
LFP fp inn 1g
LFN fn inp 1g
CDP inp dp 1
CDN inn dn 1

VDIF drive 0 dc 0 ac 1
EDP dp 0 drive 0 0.5
EDN dn 0 drive 0 -0.5

.control
op
noise v(voutp, voutn) vdif dec 400 1 1meg
let total_uv = 1e6 * inoise_total
print total_uv
noise v(voutp, voutn) vdif dec 400 1 $&stop_hz
let total_ugf_uv = 1e6 * inoise_total
print total_ugf_uv
.endc
.end
