Bulk current of an output pMOS whose n-well is driven from CMFB_OUT near 0.6 V
* Run: cp the kit's .spiceinit here with set num_threads=1, then PDK=ihp-sg13g2 ngspice -b cmfb_well_bias.spice
.lib cornerMOSlv.lib mos_ff
.temp 125
Vdd vdd 0 1.2
Vb nw 0 0.6
Vg g 0 1.2
Vd d 0 0.6
XM1 d g vdd nw sg13_lv_pmos w=20u l=2u ng=4
.control
op
print -i(vb)
dc vb 0.5 0.9 0.1
print -i(vb)
.endc
.end
