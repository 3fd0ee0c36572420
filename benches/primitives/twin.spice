Twin drain currents: each primitive against the kit's PCell of the same size, both extracted
* Every device sits at |VGS| = |VDS| = 0.6 V. A figure is the own device's drain current
* over its twin's, less one, in percent.

Vdd vdd 0 {vdd}
Vmid mid 0 0.6

* pMOS in their own n-wells: source and well at VDD
Xpo po1 mid vdd vdd po2 mid vdd vdd po3 mid vdd vdd twin_pmos_own
Xpk pk1 mid vdd vdd pk2 mid vdd vdd pk3 mid vdd vdd twin_pmos_kit
Vpo1 mid po1 0
Vpo2 mid po2 0
Vpo3 mid po3 0
Vpk1 mid pk1 0
Vpk2 mid pk2 0
Vpk3 mid pk3 0

* nMOS on the substrate
Xno no1 mid 0 no2 mid 0 no3 mid 0 0 twin_nmos_own
Xnk nk1 mid 0 nk2 mid 0 nk3 mid 0 0 twin_nmos_kit
Vno1 no1 mid 0
Vno2 no2 mid 0
Vno3 no3 mid 0
Vnk1 nk1 mid 0
Vnk2 nk2 mid 0
Vnk3 nk3 mid 0

* nMOS in isolated p-wells: well at the source, n-well ring at VDD
Xio io1 mid 0 0 vdd io2 mid 0 0 vdd io3 mid 0 0 vdd 0 twin_nmosiso_own
Xik ik1 mid 0 0 vdd ik2 mid 0 0 vdd ik3 mid 0 0 vdd 0 twin_nmosiso_kit
Vio1 io1 mid 0
Vio2 io2 mid 0
Vio3 io3 mid 0
Vik1 ik1 mid 0
Vik2 ik2 mid 0
Vik3 ik3 mid 0

.control
op
let pmos1 = 100 * (i(vpo1) / i(vpk1) - 1)
let pmos2 = 100 * (i(vpo2) / i(vpk2) - 1)
let pmos3 = 100 * (i(vpo3) / i(vpk3) - 1)
let nmos1 = 100 * (i(vno1) / i(vnk1) - 1)
let nmos2 = 100 * (i(vno2) / i(vnk2) - 1)
let nmos3 = 100 * (i(vno3) / i(vnk3) - 1)
let nmosiso1 = 100 * (i(vio1) / i(vik1) - 1)
let nmosiso2 = 100 * (i(vio2) / i(vik2) - 1)
let nmosiso3 = 100 * (i(vio3) / i(vik3) - 1)
echo "pmos1_current_pct = $&pmos1"
echo "pmos2_current_pct = $&pmos2"
echo "pmos3_current_pct = $&pmos3"
echo "nmos1_current_pct = $&nmos1"
echo "nmos2_current_pct = $&nmos2"
echo "nmos3_current_pct = $&nmos3"
echo "nmosiso1_current_pct = $&nmosiso1"
echo "nmosiso2_current_pct = $&nmosiso2"
echo "nmosiso3_current_pct = $&nmosiso3"
.endc
.end
