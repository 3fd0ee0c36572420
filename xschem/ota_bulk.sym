v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -40 -140 -40 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VINP dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VINN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VOUTP dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VOUTN dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VREFIN dir=in}
B 5 117.5 17.5 122.5 22.5 {name=CMFB_OUT dir=out}
B 5 117.5 57.5 122.5 62.5 {name=CMFB_IN dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=IBIAS dir=in}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 95 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -40 -115 0 0 0.2 0.2 {hcenter=true}
T {VINP} -95 -87 0 0 0.2 0.2 {}
T {VINN} -95 -47 0 0 0.2 0.2 {}
T {VREF} -95 -7 0 0 0.2 0.2 {}
T {VREFIN} -95 33 0 0 0.2 0.2 {}
T {VOUTP} 95 -67 0 1 0.2 0.2 {}
T {VOUTN} 95 -27 0 1 0.2 0.2 {}
T {CMFB_OUT} 95 13 0 1 0.2 0.2 {}
T {CMFB_IN} 95 53 0 1 0.2 0.2 {}
T {@symname} 10 125 0 0 0.25 0.25 {}
T {@name} -100 -140 0 0 0.25 0.25 {}
