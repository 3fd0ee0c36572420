Operating point of every device of ota_bulk and its stage gains, at unity feedback, hand-sizing testbench
* ota_bulk_hand.py supplies the corner's .lib lines, .temp, {vdd}, the cell ota_bulk as xschem netlists it,
* and devices.inc, which lists the device instances found in that netlist. PSP's cgg leaves the overlaps out,
* so the gate capacitance printed is cgg + cgsol + cgdol.
.include devices.inc

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* the shared feedback network, closed, with a differential AC drive for the stage gains
VSHP inn voutp dc {shift} ac 0.5
VSHN inp voutn dc {shift} ac 0.5 180

.control
op
foreach dev $nmos
  let id = @n.{$dev}.nsg13_lv_nmos[ids]
  let gm = @n.{$dev}.nsg13_lv_nmos[gm]
  let gmb = @n.{$dev}.nsg13_lv_nmos[gmb]
  let gds = @n.{$dev}.nsg13_lv_nmos[gds]
  let vgs = @n.{$dev}.nsg13_lv_nmos[vgs]
  let vds = @n.{$dev}.nsg13_lv_nmos[vds]
  let vdss = @n.{$dev}.nsg13_lv_nmos[vdss]
  let cgg = @n.{$dev}.nsg13_lv_nmos[cgg] + @n.{$dev}.nsg13_lv_nmos[cgsol] + @n.{$dev}.nsg13_lv_nmos[cgdol]
  echo "device $dev id $&id gm $&gm gmb $&gmb gds $&gds vgs $&vgs vds $&vds vdss $&vdss cgg $&cgg"
end
foreach dev $pmos
  let id = @n.{$dev}.nsg13_lv_pmos[ids]
  let gm = @n.{$dev}.nsg13_lv_pmos[gm]
  let gmb = @n.{$dev}.nsg13_lv_pmos[gmb]
  let gds = @n.{$dev}.nsg13_lv_pmos[gds]
  let vgs = @n.{$dev}.nsg13_lv_pmos[vgs]
  let vds = @n.{$dev}.nsg13_lv_pmos[vds]
  let vdss = @n.{$dev}.nsg13_lv_pmos[vdss]
  let cgg = @n.{$dev}.nsg13_lv_pmos[cgg] + @n.{$dev}.nsg13_lv_pmos[cgsol] + @n.{$dev}.nsg13_lv_pmos[cgdol]
  echo "device $dev id $&id gm $&gm gmb $&gmb gds $&gds vgs $&vgs vds $&vds vdss $&vdss cgg $&cgg"
end
let v1_v = v(xdut.v1p)
let vf_v = v(xdut.vfp)
let vbp_v = v(xdut.vbp)
let vbn_v = v(xdut.vbn)
let v8_v = v(xdut.v8p)
let cmfb_v = v(cmfb)
print v1_v vf_v vbp_v vbn_v v8_v cmfb_v

* differential gains of the first stage (A1), the output stage (A2) and the cross-forward stage (k)
ac dec 20 1 100meg
let a1 = mag((v(xdut.v1p) - v(xdut.v1n)) / (v(inp) - v(inn)))
let a2 = mag((v(voutp) - v(voutn)) / (v(xdut.v1p) - v(xdut.v1n)))
let k = mag((v(xdut.vfp) - v(xdut.vfn)) / (v(xdut.v1p) - v(xdut.v1n)))
let a1_gain_db = db(a1)
let a2_gain_db = db(a2)
meas ac a1_db find a1_gain_db at=1
meas ac a2_db find a2_gain_db at=1
meas ac k_low find k at=1
let k_corner = k_low / sqrt(2)
meas ac vf_pole_hz when k=k_corner
.endc
.end
