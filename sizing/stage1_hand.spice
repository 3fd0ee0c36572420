* ota_bulk_stage1 first stage at one corner, hand-sizing testbench
* stage1_hand.py writes corner.inc (the .lib, .temp and vdd lines), replica.inc (M1's size for the bias
* replica) and ota_bulk_stage1.spice, the stage as xschem netlists it, into the run folder
.include corner.inc
.include replica.inc
.include ota_bulk_stage1.spice
.param iside=0.7u vcm=0.9

VDD vdd 0 {vdd}
VINP vinp 0 {vcm} ac 0
VINN vinn 0 {vcm} ac 0
VREFIN vrefin 0 {vcm}

* bias replica of M1, kept out of the mismatch samples because it is part of the bench
XMR vbp vbp vdd vrefin sg13_lv_pmos w={w1} l={l1} ng={ng1} mm_ok=0
IREF vbp 0 {iside}

XDUT vdd 0 vbp vinp vinn v1p v1n ota_bulk_stage1

* The inductor shorts V1P to V1N at DC only, so the stage sits at its balanced point even when G1 is
* negative or a mismatch sample pulls it off. At 1 Hz its admittance is purely imaginary and leaves Gdm alone.
LSERVO v1p v1n 1e12

* test currents into the first-stage nodes
IDP 0 v1p dc 0 ac 1
IDN 0 v1n dc 0 ac 1 180

.control
op
let v1 = v(v1p)
let vbp = v(vbp)
let v1_split = v(v1p) - v(v1n)
let iservo = i(lservo)
let i1 = @n.xdut.xm1a.nsg13_lv_pmos[ids]
let gmb1 = @n.xdut.xm1a.nsg13_lv_pmos[gmb]
let gm1 = @n.xdut.xm1a.nsg13_lv_pmos[gm]
let gds1 = @n.xdut.xm1a.nsg13_lv_pmos[gds]
let i2 = @n.xdut.xm2a.nsg13_lv_nmos[ids]
let gm2 = @n.xdut.xm2a.nsg13_lv_nmos[gm]
let gmb2 = @n.xdut.xm2a.nsg13_lv_nmos[gmb]
let gds2 = @n.xdut.xm2a.nsg13_lv_nmos[gds]
let i3 = @n.xdut.xm3a1.nsg13_lv_nmos[ids] + @n.xdut.xm3a2.nsg13_lv_nmos[ids] + @n.xdut.xm3a3.nsg13_lv_nmos[ids] + @n.xdut.xm3a4.nsg13_lv_nmos[ids]
let gm3 = @n.xdut.xm3a1.nsg13_lv_nmos[gm] + @n.xdut.xm3a2.nsg13_lv_nmos[gm] + @n.xdut.xm3a3.nsg13_lv_nmos[gm] + @n.xdut.xm3a4.nsg13_lv_nmos[gm]
let gmb3 = @n.xdut.xm3a1.nsg13_lv_nmos[gmb] + @n.xdut.xm3a2.nsg13_lv_nmos[gmb] + @n.xdut.xm3a3.nsg13_lv_nmos[gmb] + @n.xdut.xm3a4.nsg13_lv_nmos[gmb]
let gds3 = @n.xdut.xm3a1.nsg13_lv_nmos[gds] + @n.xdut.xm3a2.nsg13_lv_nmos[gds] + @n.xdut.xm3a3.nsg13_lv_nmos[gds] + @n.xdut.xm3a4.nsg13_lv_nmos[gds]
let ireplica = @n.xmr.nsg13_lv_pmos[ids]
print v1 vbp v1_split iservo i1 ireplica i2 i3 gm1 gmb1 gds1 gm2 gmb2 gds2 gm3 gmb3 gds3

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
