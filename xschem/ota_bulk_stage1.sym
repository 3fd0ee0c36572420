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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VINP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VINN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=V1P dir=out}
B 5 97.5 17.5 102.5 22.5 {name=V1N dir=out}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 55 0 0 0.2 0.2 {hcenter=true}
T {VBP} -75 -47 0 0 0.2 0.2 {}
T {VINP} -75 -7 0 0 0.2 0.2 {}
T {VINN} -75 33 0 0 0.2 0.2 {}
T {V1P} 75 -27 0 1 0.2 0.2 {}
T {V1N} 75 13 0 1 0.2 0.2 {}
T {@symname} 10 85 0 0 0.25 0.25 {}
T {@name} -80 -100 0 0 0.25 0.25 {}
