v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
T {D} -56 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {P1D} -56 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {P2D} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {CALM} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {INP} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {INN} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {REFP} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {REFN} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {CM} -56 74 0 0 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {BP} 56 -86 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {BN} 56 -66 0 1 0.15 0.15 {}
L 4 -20 -120 -20 -100 {}
L 4 20 100 20 120 {}
T {@symname} -60 -140 0 0 0.2 0.2 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=P1D dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P2D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CALM dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=REFP dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=REFN dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=CM dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=BP dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=BN dir=inout}
