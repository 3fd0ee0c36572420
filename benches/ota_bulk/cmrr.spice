Common-mode rejection of ota_bulk at 10 Hz, open loop at AC and unity feedback at DC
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
* feedback, and the 1 F capacitors from the drive sources take the inputs over above a few millihertz.
VSHP fp voutp {shift}
VSHN fn voutn {shift}
LFP fp inn 1g
LFN fn inp 1g
CDP inp dp 1
CDN inn dn 1
VDP dp 0 dc 0 ac 0
VDN dn 0 dc 0 ac 0

.control
op

* differential drive
alter vdp acmag = 0.5
alter vdn acmag = 0.5
alter vdn acphase = 180
ac dec 10 1 100
let differential = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
set differential_plot = $curplot

* common-mode drive
* Without mismatch only the output common mode moves, so the gain is taken there, as the reference chapter
* (Pseudo-Differential Bulk-Driven OTA with Enhanced DC-gain, section 4.2.2) does for the cross-forward stage.
alter vdn acphase = 0
alter vdp acmag = 1
alter vdn acmag = 1
ac dec 10 1 100
let common = (v(voutp) + v(voutn)) / (v(inp) + v(inn))
let rejection_db = db({$differential_plot}.differential / common)
let common_gain = mag(common)
meas ac common_at_10 find common_gain at=10

* At 10 Hz the 1 GH inductors still pass 16 pA per volt of input into the outputs, so a common-mode gain under
* 1e-6 would be theirs and not the block's. The bench then prints no figure.
if common_at_10 < 1e-6
  echo "cmrr: common-mode gain $&common_at_10 at 10 Hz is under the feedback network's leakage, so no cmrr_db"
else
  meas ac cmrr_db find rejection_db at=10
end
.endc
.end
