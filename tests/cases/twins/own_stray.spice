* twin_case_own: written by hand in the form of a netlist from signoff extract
.subckt twin_case_own D1 G1 S1 B1
X1 S1 G1 D1 B1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Q7 D1 G1 S1 npn13G2
.ends twin_case_own
