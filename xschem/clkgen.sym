v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {CLK} -56 -46 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {P1} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {P1D} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {P2} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {P2D} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {LAT} 56 34 0 1 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {P1B} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {P1DB} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {P2B} -56 34 0 0 0.15 0.15 {}
L 4 -20 -80 -20 -60 {}
L 4 20 60 20 80 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} 60 -100 0 0 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=P1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=P1D dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=P2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=P2D dir=out}
B 5 77.5 37.5 82.5 42.5 {name=LAT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=P1B dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=P1DB dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=P2B dir=out}
