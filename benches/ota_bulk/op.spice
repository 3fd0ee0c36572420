Operating point of ota_bulk at unity feedback: supply current, output common mode and M10's share
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* the shared feedback network, closed
VSHP inn voutp {shift}
VSHN inp voutn {shift}

.control
op
* IBIAS is fed from the VDD source, so it is counted
let supply_ua = -1e6 * i(vdd)
let vout_cm_v = (v(voutp) + v(voutn)) / 2
let cm_error_mv = 1e3 * abs(vout_cm_v - v(vref))
let vin_cm_v = (v(inp) + v(inn)) / 2
print supply_ua cm_error_mv vout_cm_v vin_cm_v

* M10's current over the output branch's, which M9 carries whole; each side is judged
let share_a = 100 * @n.xdut.xm10a.nsg13_lv_nmos[ids] / @n.xdut.xm9a.nsg13_lv_nmos[ids]
let share_b = 100 * @n.xdut.xm10b.nsg13_lv_nmos[ids] / @n.xdut.xm9b.nsg13_lv_nmos[ids]
echo "m10_share_pct = $&share_a"
echo "m10_share_pct = $&share_b"
.endc
.end
