* twin_nmosiso: three sg13_lv_nmos, each in its own isolated p-well, for the cells twin_nmosiso_own and twin_nmosiso_kit
.subckt twin_nmosiso D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 B3 NW3 SUB
M1 D1 G1 S1 B1 sg13_lv_nmos w=2u l=2u ng=1
M2 D2 G2 S2 B2 sg13_lv_nmos w=1.36u l=10u ng=4
M3 D3 G3 S3 B3 sg13_lv_nmos w=0.62u l=10u ng=2
.ends twin_nmosiso

.subckt twin_nmosiso_own D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 B3 NW3 SUB
X1 D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 B3 NW3 SUB twin_nmosiso
.ends twin_nmosiso_own

.subckt twin_nmosiso_kit D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 B3 NW3 SUB
X1 D1 G1 S1 B1 NW1 D2 G2 S2 B2 NW2 D3 G3 S3 B3 NW3 SUB twin_nmosiso
.ends twin_nmosiso_kit
