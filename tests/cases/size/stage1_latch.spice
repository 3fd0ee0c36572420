First stage with M2's bulk on VSS (stage1_latch.yaml), operating point at split zero and differential load at 1 Hz
* run_bench supplies the corner's .lib lines, .temp and {vdd}. The test passes the sizes of stage1_latch.sizes.yaml.

.param vcm=0.9 iside=0.7u
.param w1=20u l1=2u ng1=4 w2=2u l2=2u ng2=1 w3=1u l3=2u ng3=1

VDD vdd 0 {vdd}
VINP vinp 0 {vcm}
VINN vinn 0 {vcm}

* bias replica of M1, as in the stage1 bench
XMR vbp vbp vdd vinp sg13_lv_pmos w={w1} l={l1} ng={ng1}
IREF vbp 0 {iside}

XM1A v1p vbp vdd vinp sg13_lv_pmos w={w1} l={l1} ng={ng1}
XM1B v1n vbp vdd vinn sg13_lv_pmos w={w1} l={l1} ng={ng1}
XM2A v1p v1p 0 0 sg13_lv_nmos w={w2} l={l2} ng={ng2}
XM2B v1n v1n 0 0 sg13_lv_nmos w={w2} l={l2} ng={ng2}
XM3A v1p v1n 0 v1n sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3B v1n v1p 0 v1p sg13_lv_nmos w={w3} l={l3} ng={ng3}

* The inductor shorts the split at DC, so the operating point is that of split zero even where the stage
* latches, and it is open at 1 Hz, where the AC run reads the differential load of one side.
LSERVO v1p v1n 1e15
IDP 0 v1p dc 0 ac 1
IDN 0 v1n dc 0 ac 1 180

.control
op
let gds1 = @n.xm1a.nsg13_lv_pmos[gds]
let gm2 = @n.xm2a.nsg13_lv_nmos[gm]
let gmb2 = @n.xm2a.nsg13_lv_nmos[gmb]
let gds2 = @n.xm2a.nsg13_lv_nmos[gds]
let gm3 = @n.xm3a.nsg13_lv_nmos[gm]
let gmb3 = @n.xm3a.nsg13_lv_nmos[gmb]
let gds3 = @n.xm3a.nsg13_lv_nmos[gds]
let v1_v = v(v1p)
let split_v = v(v1p) - v(v1n)
print gds1 gm2 gmb2 gds2 gm3 gmb3 gds3 v1_v split_v

ac lin 1 1 1
let gdm = real(2 / (v(v1p) - v(v1n)))
print gdm
.endc
.end
