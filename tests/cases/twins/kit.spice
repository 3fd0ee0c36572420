* twin_case_kit: written by hand in the form of a netlist from signoff extract
.subckt twin_case_kit D1 G1 S1 B1 D2 G2 S2 B2
X0 D1__label2xt0 G1 S1 B1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S2 G2 D2 B2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X2 D2 G2 S2__label6xt1 B2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
Rw0 D1__label2xt0 D1 12.5
Cw0 D1 G1 1.5e-16
Rtie0 S2 S2 1m
.ends twin_case_kit
