v {xschem version=3.4.7 file_version=1.2
* Typed out by xschem/draw_ota_bulk.py, and the sizes written by python3 -m analogsizer schematic
* from blocks/ota_bulk.sizes.yaml. Change the drawing in the script, not here.
}
G {}
K {}
V {}
S {}
E {}
T {ota_bulk, pseudo-differential bulk-driven OTA} -300 -560 0 0 0.4 0.4 {}
T {bias generator} 150 -450 0 0 0.3 0.3 {}
T {first stage} 900 -450 0 0 0.3 0.3 {}
T {cross-forward stage} 1400 -450 0 0 0.3 0.3 {}
T {output stage and Miller capacitors} 2250 -450 0 0 0.3 0.3 {}
T {CMFB} 3450 -450 0 0 0.3 0.3 {}
N 1000 -200 1000 -220 {}
N 1000 0 1000 20 {}
N 900 -140 880 -140 {}
N 900 -100 880 -100 {}
N 900 -60 880 -60 {}
N 1100 -120 1120 -120 {}
N 1100 -80 1120 -80 {}
N 1380 -300 1340 -300 {}
N 1420 -330 1420 -350 {}
N 1420 -270 1420 -250 {}
N 1420 -300 1460 -300 {}
N 1580 -300 1540 -300 {}
N 1620 -330 1620 -350 {}
N 1620 -270 1620 -250 {}
N 1620 -300 1660 -300 {}
N 1780 -300 1740 -300 {}
N 1820 -330 1820 -350 {}
N 1820 -270 1820 -250 {}
N 1820 -300 1860 -300 {}
N 1980 -300 1940 -300 {}
N 2020 -330 2020 -350 {}
N 2020 -270 2020 -250 {}
N 2020 -300 2060 -300 {}
N 1480 100 1440 100 {}
N 1520 70 1520 50 {}
N 1520 130 1520 150 {}
N 1520 100 1560 100 {}
N 1880 100 1840 100 {}
N 1920 70 1920 50 {}
N 1920 130 1920 150 {}
N 1920 100 1960 100 {}
N 2280 -300 2240 -300 {}
N 2320 -330 2320 -350 {}
N 2320 -270 2320 -250 {}
N 2320 -300 2360 -300 {}
N 2880 -300 2840 -300 {}
N 2920 -330 2920 -350 {}
N 2920 -270 2920 -250 {}
N 2920 -300 2960 -300 {}
N 2280 -50 2240 -50 {}
N 2320 -80 2320 -100 {}
N 2320 -20 2320 0 {}
N 2320 -50 2360 -50 {}
N 2880 -50 2840 -50 {}
N 2920 -80 2920 -100 {}
N 2920 -20 2920 0 {}
N 2920 -50 2960 -50 {}
N 2280 150 2240 150 {}
N 2320 120 2320 100 {}
N 2320 180 2320 200 {}
N 2320 150 2360 150 {}
N 2480 150 2440 150 {}
N 2520 120 2520 100 {}
N 2520 180 2520 200 {}
N 2520 150 2560 150 {}
N 2880 150 2840 150 {}
N 2920 120 2920 100 {}
N 2920 180 2920 200 {}
N 2920 150 2960 150 {}
N 3080 150 3040 150 {}
N 3120 120 3120 100 {}
N 3120 180 3120 200 {}
N 3120 150 3160 150 {}
N 3680 -300 3640 -300 {}
N 3720 -330 3720 -350 {}
N 3720 -270 3720 -250 {}
N 3720 -300 3760 -300 {}
N 3480 -100 3440 -100 {}
N 3520 -130 3520 -150 {}
N 3520 -70 3520 -50 {}
N 3520 -100 3560 -100 {}
N 3680 -100 3640 -100 {}
N 3720 -130 3720 -150 {}
N 3720 -70 3720 -50 {}
N 3720 -100 3760 -100 {}
N 3880 -100 3840 -100 {}
N 3920 -130 3920 -150 {}
N 3920 -70 3920 -50 {}
N 3920 -100 3960 -100 {}
N 3880 150 3840 150 {}
N 3920 120 3920 100 {}
N 3920 180 3920 200 {}
N 3920 150 3960 150 {}
N 180 -300 140 -300 {}
N 220 -330 220 -350 {}
N 220 -270 220 -250 {}
N 220 -300 260 -300 {}
N 380 -300 340 -300 {}
N 420 -330 420 -350 {}
N 420 -270 420 -250 {}
N 420 -300 460 -300 {}
N 180 150 140 150 {}
N 220 120 220 100 {}
N 220 180 220 200 {}
N 220 150 260 150 {}
N 380 150 340 150 {}
N 420 120 420 100 {}
N 420 180 420 200 {}
N 420 150 460 150 {}
N 580 150 540 150 {}
N 620 120 620 100 {}
N 620 180 620 200 {}
N 620 150 660 150 {}
N 2650 -180 2650 -200 {}
N 2650 -120 2650 -100 {}
N 3250 -180 3250 -200 {}
N 3250 -120 3250 -100 {}
N 750 120 750 100 {}
N 750 180 750 200 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=VINP}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=VINN}
C {opin.sym} -300 -100 0 0 {name=p5 lab=VOUTP}
C {opin.sym} -300 -60 0 0 {name=p6 lab=VOUTN}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=VREF}
C {ipin.sym} -300 20 0 0 {name=p8 lab=VREFIN}
C {opin.sym} -300 60 0 0 {name=p9 lab=CMFB_OUT}
C {ipin.sym} -300 100 0 0 {name=p10 lab=CMFB_IN}
C {ipin.sym} -300 140 0 0 {name=p11 lab=IBIAS}
C {ota_bulk_stage1.sym} 1000 -100 0 0 {name=x1}
C {lab_pin.sym} 1000 -220 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -140 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 -100 0 0 {name=l4 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 880 -60 0 0 {name=l5 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1120 -120 0 1 {name=l6 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1120 -80 0 1 {name=l7 sig_type=std_logic lab=V1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M4A
l=1u
w=2.04u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -300 0 0 {name=l8 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1420 -350 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -250 0 1 {name=l10 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1460 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M5A
l=1u
w=1.43u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -300 0 0 {name=l12 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 1620 -350 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -250 0 1 {name=l14 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1660 -300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M5B
l=1u
w=1.43u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -300 0 0 {name=l16 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1820 -350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -250 0 1 {name=l18 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 1860 -300 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M4B
l=1u
w=2.04u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -300 0 0 {name=l20 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2020 -350 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -250 0 1 {name=l22 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2060 -300 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6A
l=2u
w=1.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 100 0 0 {name=l24 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1520 50 0 1 {name=l25 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 1520 150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M6B
l=2u
w=1.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 100 0 0 {name=l28 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 1920 50 0 1 {name=l29 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 1920 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=M7A
l=1u
w=19.92u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2240 -300 0 0 {name=l32 sig_type=std_logic lab=VFP}
C {lab_pin.sym} 2320 -350 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -250 0 1 {name=l34 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2360 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=M7B
l=1u
w=19.92u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2840 -300 0 0 {name=l36 sig_type=std_logic lab=VFN}
C {lab_pin.sym} 2920 -350 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -250 0 1 {name=l38 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2960 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -50 0 0 {name=M9A
l=2u
w=79.4u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 -50 0 0 {name=l40 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 2320 -100 0 1 {name=l41 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 2320 0 0 1 {name=l42 sig_type=std_logic lab=V8P}
C {lab_pin.sym} 2360 -50 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -50 0 0 {name=M9B
l=2u
w=79.4u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 -50 0 0 {name=l44 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 2920 -100 0 1 {name=l45 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 2920 0 0 1 {name=l46 sig_type=std_logic lab=V8N}
C {lab_pin.sym} 2960 -50 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=M8A
l=2u
w=7.94u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2240 150 0 0 {name=l48 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 2320 100 0 1 {name=l49 sig_type=std_logic lab=V8P}
C {lab_pin.sym} 2320 200 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 150 0 0 {name=M10A
l=2u
w=4.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 150 0 0 {name=l52 sig_type=std_logic lab=CMFB_IN}
C {lab_pin.sym} 2520 100 0 1 {name=l53 sig_type=std_logic lab=V8P}
C {lab_pin.sym} 2520 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=M8B
l=2u
w=7.94u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2840 150 0 0 {name=l56 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 2920 100 0 1 {name=l57 sig_type=std_logic lab=V8N}
C {lab_pin.sym} 2920 200 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 150 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=M10B
l=2u
w=4.76u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3040 150 0 0 {name=l60 sig_type=std_logic lab=CMFB_IN}
C {lab_pin.sym} 3120 100 0 1 {name=l61 sig_type=std_logic lab=V8N}
C {lab_pin.sym} 3120 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 150 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -300 0 0 {name=MC5
l=2u
w=38.56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3640 -300 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3720 -350 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -250 0 1 {name=l66 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3760 -300 0 1 {name=l67 sig_type=std_logic lab=VREFIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -100 0 0 {name=MC1
l=2u
w=9.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3440 -100 0 0 {name=l68 sig_type=std_logic lab=VOUTP}
C {lab_pin.sym} 3520 -150 0 1 {name=l69 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3520 -50 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3560 -100 0 1 {name=l71 sig_type=std_logic lab=VCT}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -100 0 0 {name=MC2
l=2u
w=9.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3640 -100 0 0 {name=l72 sig_type=std_logic lab=VOUTN}
C {lab_pin.sym} 3720 -150 0 1 {name=l73 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3720 -50 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 -100 0 1 {name=l75 sig_type=std_logic lab=VCT}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=MC3
l=2u
w=19.28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3840 -100 0 0 {name=l76 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3920 -150 0 1 {name=l77 sig_type=std_logic lab=VCT}
C {lab_pin.sym} 3920 -50 0 1 {name=l78 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 3960 -100 0 1 {name=l79 sig_type=std_logic lab=VCT}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 150 0 0 {name=MC4
l=10u
w=5.28u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3840 150 0 0 {name=l80 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 3920 100 0 1 {name=l81 sig_type=std_logic lab=CMFB_OUT}
C {lab_pin.sym} 3920 200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 150 0 1 {name=l83 sig_type=std_logic lab=CMFB_OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MT1
l=2u
w=19.28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 -300 0 0 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -350 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -250 0 1 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 260 -300 0 1 {name=l87 sig_type=std_logic lab=VREFIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MT5
l=2u
w=9.64u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -300 0 0 {name=l88 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -350 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -250 0 1 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 460 -300 0 1 {name=l91 sig_type=std_logic lab=VREFIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MT4
l=10u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 150 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 100 0 1 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 150 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MT2
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 150 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 100 0 1 {name=l97 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 200 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 150 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MT3
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 150 0 0 {name=l100 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 100 0 1 {name=l101 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2650 -150 0 0 {name=CCA
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2650 -200 0 1 {name=l104 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 2650 -100 0 1 {name=l105 sig_type=std_logic lab=VOUTP}
C {sg13g2_pr/cap_cmim.sym} 3250 -150 0 0 {name=CCB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3250 -200 0 1 {name=l106 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 3250 -100 0 1 {name=l107 sig_type=std_logic lab=VOUTN}
C {sg13g2_pr/cap_cmim.sym} 750 150 0 0 {name=CT
model=cap_cmim
w=22.01u
l=22.01u
m=1
spiceprefix=X
}
C {lab_pin.sym} 750 100 0 1 {name=l108 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 750 200 0 1 {name=l109 sig_type=std_logic lab=VSS}
