v {xschem version=3.4.7 file_version=1.2
* Typed out by xschem/draw_ota_bulk_stage1.py, and the sizes written by python3 -m analogsizer schematic
* from blocks/ota_bulk.sizes.yaml. Change the drawing in the script, not here.
}
G {}
K {}
V {}
S {}
E {}
T {ota_bulk_stage1, first stage of the bulk-driven OTA} 40 -360 0 0 0.4 0.4 {}
N 600 -160 660 -160 {}
N 600 -260 600 -190 {}
N 600 -130 600 20 {}
N 1800 -160 1740 -160 {}
N 1800 -260 1800 -190 {}
N 1800 -130 1800 20 {}
N 60 -260 1800 -260 {}
N 120 140 180 140 {}
N 120 20 120 110 {}
N 120 170 120 260 {}
N 2280 140 2220 140 {}
N 2280 20 2280 110 {}
N 2280 170 2280 260 {}
N 360 140 420 140 {}
N 360 20 360 110 {}
N 360 170 360 260 {}
N 600 140 660 140 {}
N 600 20 600 110 {}
N 600 170 600 260 {}
N 840 140 900 140 {}
N 840 20 840 110 {}
N 840 170 840 260 {}
N 1080 140 1140 140 {}
N 1080 20 1080 110 {}
N 1080 170 1080 260 {}
N 2040 140 1980 140 {}
N 2040 20 2040 110 {}
N 2040 170 2040 260 {}
N 1800 140 1740 140 {}
N 1800 20 1800 110 {}
N 1800 170 1800 260 {}
N 1560 140 1500 140 {}
N 1560 20 1560 110 {}
N 1560 170 1560 260 {}
N 1320 140 1260 140 {}
N 1320 20 1320 110 {}
N 1320 170 1320 260 {}
N 60 20 1080 20 {}
N 1320 20 2340 20 {}
N 60 260 2280 260 {}
C {iopin.sym} 60 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 260 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} 80 -180 0 0 {name=p4 lab=VINP}
C {ipin.sym} 80 -140 0 0 {name=p5 lab=VINN}
C {opin.sym} 60 20 0 1 {name=p6 lab=V1P}
C {opin.sym} 2340 20 0 0 {name=p7 lab=V1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -160 0 0 {name=M1A
l=2u
w=19.28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 560 -160 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 -160 0 1 {name=l2 sig_type=std_logic lab=VINP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -160 0 1 {name=M1B
l=2u
w=19.28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -160 0 1 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1740 -160 0 0 {name=l4 sig_type=std_logic lab=VINN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=M2A
l=10u
w=2.64u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 140 0 0 {name=l5 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 180 140 0 1 {name=l6 sig_type=std_logic lab=V1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 140 0 1 {name=M2B
l=10u
w=2.64u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 140 0 1 {name=l7 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 2220 140 0 0 {name=l8 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 140 0 0 {name=M3A1
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 140 0 0 {name=l9 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 420 140 0 1 {name=l10 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 140 0 0 {name=M3A2
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 140 0 0 {name=l11 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 660 140 0 1 {name=l12 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 140 0 0 {name=M3A3
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 140 0 0 {name=l13 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 900 140 0 1 {name=l14 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 140 0 0 {name=M3A4
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 140 0 0 {name=l15 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 1140 140 0 1 {name=l16 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 140 0 1 {name=M3B1
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 140 0 1 {name=l17 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1980 140 0 0 {name=l18 sig_type=std_logic lab=V1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 140 0 1 {name=M3B2
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 140 0 1 {name=l19 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1740 140 0 0 {name=l20 sig_type=std_logic lab=V1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 140 0 1 {name=M3B3
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 140 0 1 {name=l21 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1500 140 0 0 {name=l22 sig_type=std_logic lab=V1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 140 0 1 {name=M3B4
l=10u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1360 140 0 1 {name=l23 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1260 140 0 0 {name=l24 sig_type=std_logic lab=V1P}
