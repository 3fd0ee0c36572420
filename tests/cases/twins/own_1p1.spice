* twin_case_own: written by hand in the form of a netlist from signoff extract
.subckt twin_case_own D1 G1 S1 B1 D2 G2 S2 B2
X0 B1 B1 B1 B1 sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.13u pre_layout=0
X1 S1 G1 D1 B1 sg13_lv_pmos ad=0.34374p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 D2__label7xt0 G2 S2 B2 sg13_lv_pmos ad=0.19p pd=1.38u
+ as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 S2 G2 D2 B2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X4 B2 B2 B2 B2 sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=2u pre_layout=0
Cw0 D2 G2 2.1e-16
.ends twin_case_own
