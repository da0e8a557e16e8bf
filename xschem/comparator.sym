v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 20 80 20 100 {}
L 4 -80 -60 -60 -60 {}
T {INP} -56 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {INN} -56 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {THP} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {THN} -56 14 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {CLK} -56 54 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {Q} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {QB} 56 -26 0 1 0.15 0.15 {}
L 4 -20 80 -20 100 {}
T {IB} -24 64 0 0 0.15 0.15 {}
T {@symname} -60 -120 0 0 0.2 0.2 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=THP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=THN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CLK dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=QB dir=out}
B 5 -22.5 97.5 -17.5 102.5 {name=IB dir=inout}
