* output-stage devices at 2.5 uA and VDS 0.6 V, gm/gds against L
* corner.inc holds the .lib and .temp lines and is written by output_gain.py
.include corner.inc
.param vds=0.6 wout=10u

VDD vdd 0 1.2

* nMOS, drain at VDS
XN1 dn1 gn1 0 0 sg13_lv_nmos w={wout} l=1u ng=2
VDN1 dn1 0 {vds}
VGN1 gn1 0 0.3
XN2 dn2 gn2 0 0 sg13_lv_nmos w={wout} l=2u ng=2
VDN2 dn2 0 {vds}
VGN2 gn2 0 0.3
XN5 dn5 gn5 0 0 sg13_lv_nmos w={wout} l=5u ng=2
VDN5 dn5 0 {vds}
VGN5 gn5 0 0.3
XN10 dn10 gn10 0 0 sg13_lv_nmos w={wout} l=10u ng=2
VDN10 dn10 0 {vds}
VGN10 gn10 0 0.3

* pMOS, drain at VDD - VDS
XP1 dp1 gp1 vdd vdd sg13_lv_pmos w={wout} l=1u ng=2
VDP1 dp1 0 {1.2 - vds}
VGP1 gp1 0 0.9
XP2 dp2 gp2 vdd vdd sg13_lv_pmos w={wout} l=2u ng=2
VDP2 dp2 0 {1.2 - vds}
VGP2 gp2 0 0.9
XP5 dp5 gp5 vdd vdd sg13_lv_pmos w={wout} l=5u ng=2
VDP5 dp5 0 {1.2 - vds}
VGP5 gp5 0 0.9
XP10 dp10 gp10 vdd vdd sg13_lv_pmos w={wout} l=10u ng=2
VDP10 dp10 0 {1.2 - vds}
VGP10 gp10 0 0.9

.control
* find each gate voltage for 2.5 uA, then take the operating point there
dc vgn1 0 1.2 0.5m
meas dc vgn1_at when i(vdn1)=-2.5u
alter vgn1 dc = $&vgn1_at
dc vgn2 0 1.2 0.5m
meas dc vgn2_at when i(vdn2)=-2.5u
alter vgn2 dc = $&vgn2_at
dc vgn5 0 1.2 0.5m
meas dc vgn5_at when i(vdn5)=-2.5u
alter vgn5 dc = $&vgn5_at
dc vgn10 0 1.2 0.5m
meas dc vgn10_at when i(vdn10)=-2.5u
alter vgn10 dc = $&vgn10_at
dc vgp1 1.2 0 -0.5m
meas dc vgp1_at when i(vdp1)=2.5u
alter vgp1 dc = $&vgp1_at
dc vgp2 1.2 0 -0.5m
meas dc vgp2_at when i(vdp2)=2.5u
alter vgp2 dc = $&vgp2_at
dc vgp5 1.2 0 -0.5m
meas dc vgp5_at when i(vdp5)=2.5u
alter vgp5 dc = $&vgp5_at
dc vgp10 1.2 0 -0.5m
meas dc vgp10_at when i(vdp10)=2.5u
alter vgp10 dc = $&vgp10_at
op
let ids_n1 = @n.xn1.nsg13_lv_nmos[ids]
let gm_n1 = @n.xn1.nsg13_lv_nmos[gm]
let gds_n1 = @n.xn1.nsg13_lv_nmos[gds]
let ids_n2 = @n.xn2.nsg13_lv_nmos[ids]
let gm_n2 = @n.xn2.nsg13_lv_nmos[gm]
let gds_n2 = @n.xn2.nsg13_lv_nmos[gds]
let ids_n5 = @n.xn5.nsg13_lv_nmos[ids]
let gm_n5 = @n.xn5.nsg13_lv_nmos[gm]
let gds_n5 = @n.xn5.nsg13_lv_nmos[gds]
let ids_n10 = @n.xn10.nsg13_lv_nmos[ids]
let gm_n10 = @n.xn10.nsg13_lv_nmos[gm]
let gds_n10 = @n.xn10.nsg13_lv_nmos[gds]
let ids_p1 = @n.xp1.nsg13_lv_pmos[ids]
let gm_p1 = @n.xp1.nsg13_lv_pmos[gm]
let gds_p1 = @n.xp1.nsg13_lv_pmos[gds]
let ids_p2 = @n.xp2.nsg13_lv_pmos[ids]
let gm_p2 = @n.xp2.nsg13_lv_pmos[gm]
let gds_p2 = @n.xp2.nsg13_lv_pmos[gds]
let ids_p5 = @n.xp5.nsg13_lv_pmos[ids]
let gm_p5 = @n.xp5.nsg13_lv_pmos[gm]
let gds_p5 = @n.xp5.nsg13_lv_pmos[gds]
let ids_p10 = @n.xp10.nsg13_lv_pmos[ids]
let gm_p10 = @n.xp10.nsg13_lv_pmos[gm]
let gds_p10 = @n.xp10.nsg13_lv_pmos[gds]
print ids_n1 gm_n1 gds_n1 ids_n2 gm_n2 gds_n2 ids_n5 gm_n5 gds_n5 ids_n10 gm_n10 gds_n10
print ids_p1 gm_p1 gds_p1 ids_p2 gm_p2 gds_p2 ids_p5 gm_p5 gds_p5 ids_p10 gm_p10 gds_p10
.endc
.end
