v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {OUTP} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {OUTN} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {VCMO} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {VBC} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {CMC} 55 -36 0 1 0.15 0.15 {}
L 4 -40 -70 -40 -50 {}
T {P1} -44 -46 3 1 0.15 0.15 {}
L 4 -20 -70 -20 -50 {}
T {P2} -24 -46 3 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {P1B} -4 -46 3 1 0.15 0.15 {}
L 4 20 -70 20 -50 {}
T {P2B} 16 -46 3 1 0.15 0.15 {}
L 4 -40 50 -40 70 {}
T {VDD} -44 46 1 1 0.15 0.15 {}
L 4 -20 50 -20 70 {}
T {VSS} -24 46 1 1 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=OUTP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=OUTN dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=CMC dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=VCMO dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VBC dir=in}
B 5 -42.5 -72.5 -37.5 -67.5 {name=P1 dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=P1B dir=in}
B 5 -22.5 -72.5 -17.5 -67.5 {name=P2 dir=in}
B 5 17.5 -72.5 22.5 -67.5 {name=P2B dir=in}
B 5 -42.5 67.5 -37.5 72.5 {name=VDD dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=VSS dir=inout}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
