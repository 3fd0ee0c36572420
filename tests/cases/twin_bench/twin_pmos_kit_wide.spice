* Test case: twin_pmos with device 2 of the kit cell 2 % wider (10.2 um against 10 um)
* twin_pmos: three sg13_lv_pmos, each in its own n-well, for the cells twin_pmos_own and twin_pmos_kit
.subckt twin_pmos D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3
M1 D1 G1 S1 B1 sg13_lv_pmos w=1u l=0.13u ng=1
M2 D2 G2 S2 B2 sg13_lv_pmos w=10u l=2u ng=2
M3 D3 G3 S3 B3 sg13_lv_pmos w=20u l=2u ng=4
.ends twin_pmos

.subckt twin_pmos_own D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3
X1 D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3 twin_pmos
.ends twin_pmos_own

.subckt twin_pmos_kit D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3
X1 D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3 twin_pmos_wide
.ends twin_pmos_kit

* twin_pmos: three sg13_lv_pmos, each in its own n-well, for the cells twin_pmos_own and twin_pmos_kit
.subckt twin_pmos_wide D1 G1 S1 B1 D2 G2 S2 B2 D3 G3 S3 B3
M1 D1 G1 S1 B1 sg13_lv_pmos w=1u l=0.13u ng=1
M2 D2 G2 S2 B2 sg13_lv_pmos w=10.2u l=2u ng=2
M3 D3 G3 S3 B3 sg13_lv_pmos w=20u l=2u ng=4
.ends twin_pmos_wide
