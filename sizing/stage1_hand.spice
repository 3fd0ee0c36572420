* ota_bulk_stage1 first stage at one corner, hand-sizing testbench
* corner.inc holds the .lib, .temp and vdd lines, sizes.inc the device parameters; both are written by stage1_hand.py
.include corner.inc
.include sizes.inc
.param iside=0.7u vcm=0.9

VDD vdd 0 {vdd}
VINP vinp 0 {vcm} ac 0
VINN vinn 0 {vcm} ac 0
VREFIN vrefin 0 {vcm}

* bias replica of M1, kept out of the mismatch samples because it is part of the bench
XMR vbp vbp vdd vrefin sg13_lv_pmos w={w1} l={l1} ng={ng1} mm_ok=0
IREF vbp 0 {iside}

* input pair
XM1A v1p vbp vdd vinp sg13_lv_pmos w={w1} l={l1} ng={ng1}
XM1B v1n vbp vdd vinn sg13_lv_pmos w={w1} l={l1} ng={ng1}

* diode loads, bulk on drain
XM2A v1p v1p 0 v1p sg13_lv_nmos w={w2} l={l2} ng={ng2}
XM2B v1n v1n 0 v1n sg13_lv_nmos w={w2} l={l2} ng={ng2}

* cross-coupled pair, four units a side
XM3A1 v1p v1n 0 v1n sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3A2 v1p v1n 0 v1n sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3A3 v1p v1n 0 v1n sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3A4 v1p v1n 0 v1n sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3B1 v1n v1p 0 v1p sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3B2 v1n v1p 0 v1p sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3B3 v1n v1p 0 v1p sg13_lv_nmos w={w3} l={l3} ng={ng3}
XM3B4 v1n v1p 0 v1p sg13_lv_nmos w={w3} l={l3} ng={ng3}

* The inductor shorts V1P to V1N at DC only, so the stage sits at its balanced point even when G1 is
* negative or a mismatch sample pulls it off. At 1 Hz its admittance is purely imaginary and leaves Gdm alone.
LSERVO v1p v1n 1e12

* test currents into the first-stage nodes
IDP 0 v1p dc 0 ac 1
IDN 0 v1n dc 0 ac 1 180

.control
op
let v1 = v(v1p)
let v1_split = v(v1p) - v(v1n)
let iservo = i(lservo)
let i1 = @n.xm1a.nsg13_lv_pmos[ids]
let gmb1 = @n.xm1a.nsg13_lv_pmos[gmb]
let gm1 = @n.xm1a.nsg13_lv_pmos[gm]
let gds1 = @n.xm1a.nsg13_lv_pmos[gds]
let i2 = @n.xm2a.nsg13_lv_nmos[ids]
let gm2 = @n.xm2a.nsg13_lv_nmos[gm]
let gmb2 = @n.xm2a.nsg13_lv_nmos[gmb]
let gds2 = @n.xm2a.nsg13_lv_nmos[gds]
let i3 = @n.xm3a1.nsg13_lv_nmos[ids] + @n.xm3a2.nsg13_lv_nmos[ids] + @n.xm3a3.nsg13_lv_nmos[ids] + @n.xm3a4.nsg13_lv_nmos[ids]
let gm3 = @n.xm3a1.nsg13_lv_nmos[gm] + @n.xm3a2.nsg13_lv_nmos[gm] + @n.xm3a3.nsg13_lv_nmos[gm] + @n.xm3a4.nsg13_lv_nmos[gm]
let gmb3 = @n.xm3a1.nsg13_lv_nmos[gmb] + @n.xm3a2.nsg13_lv_nmos[gmb] + @n.xm3a3.nsg13_lv_nmos[gmb] + @n.xm3a4.nsg13_lv_nmos[gmb]
let gds3 = @n.xm3a1.nsg13_lv_nmos[gds] + @n.xm3a2.nsg13_lv_nmos[gds] + @n.xm3a3.nsg13_lv_nmos[gds] + @n.xm3a4.nsg13_lv_nmos[gds]
let ireplica = @n.xmr.nsg13_lv_pmos[ids]
print v1 v1_split iservo i1 ireplica i2 i3 gm1 gmb1 gds1 gm2 gmb2 gds2 gm3 gmb3 gds3

* differential and common-mode conductance at 1 Hz
ac lin 1 1 1
let gdm = real(2 / (v(v1p) - v(v1n)))
alter idn acphase = 0
ac lin 1 1 1
let gcm = real(2 / (v(v1p) + v(v1n)))
let gdm = ac1.gdm
let margin_pct = 200 * gdm / (gdm + gcm)
print gdm gcm margin_pct

* differential gain from the bulk inputs at 1 Hz
alter idp acmag = 0
alter idn acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 1 1
let a1_ac = real((v(v1p) - v(v1n)) / (v(vinp) - v(vinn)))
print a1_ac
.endc
.end
