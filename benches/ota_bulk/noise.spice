Input-referred noise of ota_bulk at the differential output, open loop at AC and unity feedback at DC
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* The shared feedback network closes through 1 GH inductors, so the operating point is that of unity
* feedback, and the 1 F capacitors from the drive take the inputs over above a few millihertz.
VSHP fp voutp {shift}
VSHN fn voutn {shift}
LFP fp inn 1g
LFN fn inp 1g
CDP inp dp 1
CDN inn dn 1

* ngspice refers noise to one source, so VDIF drives both inputs in antiphase through noiseless VCVSs.
VDIF drive 0 dc 0 ac 1
EDP dp 0 drive 0 0.5
EDN dn 0 drive 0 -0.5

.control
op

* input-referred density and its integral
* ngspice's inoise_total takes each step's slope from the output density, which overstates the band above the
* dominant pole by one step (6 % of the power at 40 points a decade), so we integrate the density ourselves.
noise v(voutp, voutn) vdif dec 40 1 100meg
setplot previous
let band = integ(inoise_spectrum * inoise_spectrum)
set density_plot = $curplot

* gain on the same frequencies
ac dec 40 1 100meg
let gain_db = db(v(voutp, voutn) / (v(inp) - v(inn)))
let density = {$density_plot}.inoise_spectrum
let band = {$density_plot}.band
meas ac ugf_hz when gain_db=0
meas ac band_ugf find band when gain_db=0
meas ac band_1meg find band at=1e6
meas ac density_1k find density at=1e3
meas ac density_100k find density at=1e5
let ugf_khz = ugf_hz / 1e3
let vn_int_ugf_uv = 1e6 * sqrt(band_ugf)
let vn_int_uv = 1e6 * sqrt(band_1meg)
let vn_1k_nv = 1e9 * density_1k
let vn_100k_nv = 1e9 * density_100k
print ugf_khz vn_int_uv vn_int_ugf_uv vn_1k_nv vn_100k_nv
.endc
.end
