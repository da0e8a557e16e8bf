v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -100 50 -100 {}
L 4 50 -100 50 100 {}
L 4 50 100 -50 100 {}
L 4 -50 100 -50 -100 {}
L 4 -50 -80 -70 -80 {}
L 4 -50 -60 -70 -60 {}
L 4 -50 -40 -70 -40 {}
L 4 -50 -20 -70 -20 {}
L 4 -50 0 -70 0 {}
L 4 -50 20 -70 20 {}
L 4 -50 40 -70 40 {}
L 4 -50 60 -70 60 {}
L 4 -50 80 -70 80 {}
L 4 50 -80 70 -80 {}
L 4 50 -60 70 -60 {}
L 4 50 -40 70 -40 {}
B 5 -72.5 -82.5 -67.5 -77.5 {name=VDD dir=inout}
B 5 -72.5 -62.5 -67.5 -57.5 {name=VSS dir=inout}
B 5 67.5 -82.5 72.5 -77.5 {name=FP dir=inout}
B 5 67.5 -62.5 72.5 -57.5 {name=FN dir=inout}
B 5 -72.5 -42.5 -67.5 -37.5 {name=T0 dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=T1 dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=T2 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=T3 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=T4 dir=in}
B 5 -72.5 57.5 -67.5 62.5 {name=T5 dir=in}
B 5 -72.5 77.5 -67.5 82.5 {name=CALM dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=IB dir=inout}
T {VDD} -45 -86 0 0 0.15 0.15 {}
T {VSS} -45 -66 0 0 0.15 0.15 {}
T {T0} -45 -46 0 0 0.15 0.15 {}
T {T1} -45 -26 0 0 0.15 0.15 {}
T {T2} -45 -6 0 0 0.15 0.15 {}
T {T3} -45 14 0 0 0.15 0.15 {}
T {T4} -45 34 0 0 0.15 0.15 {}
T {T5} -45 54 0 0 0.15 0.15 {}
T {CALM} -45 74 0 0 0.15 0.15 {}
T {FP} 45 -86 0 1 0.15 0.15 {}
T {FN} 45 -66 0 1 0.15 0.15 {}
T {IB} 45 -46 0 1 0.15 0.15 {}
T {@symname} -45 105 0 0 0.2 0.2 {}
T {@name} -45 -120 0 0 0.2 0.2 {}
