* twin_nmos: three sg13_lv_nmos on the substrate, for the cells twin_nmos_own and twin_nmos_kit
.subckt twin_nmos D1 G1 S1 D2 G2 S2 D3 G3 S3 SUB
M1 D1 G1 S1 SUB sg13_lv_nmos w=1u l=0.13u ng=1
M2 D2 G2 S2 SUB sg13_lv_nmos w=4u l=2u ng=4
M3 D3 G3 S3 SUB sg13_lv_nmos w=0.25u l=2u ng=1
.ends twin_nmos

.subckt twin_nmos_own D1 G1 S1 D2 G2 S2 D3 G3 S3 SUB
X1 D1 G1 S1 D2 G2 S2 D3 G3 S3 SUB twin_nmos
.ends twin_nmos_own

.subckt twin_nmos_kit D1 G1 S1 D2 G2 S2 D3 G3 S3 SUB
X1 D1 G1 S1 D2 G2 S2 D3 G3 S3 SUB twin_nmos
.ends twin_nmos_kit
