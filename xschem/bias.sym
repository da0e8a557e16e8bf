v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 50 -70 50 70 {}
L 4 50 70 -50 70 {}
L 4 -50 70 -50 -70 {}
L 4 -50 -50 -70 -50 {}
L 4 -50 -30 -70 -30 {}
L 4 50 -50 70 -50 {}
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 50 30 70 30 {}
L 4 50 50 70 50 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=VDD dir=inout}
B 5 -72.5 -32.5 -67.5 -27.5 {name=VSS dir=inout}
B 5 67.5 -52.5 72.5 -47.5 {name=IB1 dir=inout}
B 5 67.5 -32.5 72.5 -27.5 {name=IB2 dir=inout}
B 5 67.5 -12.5 72.5 -7.5 {name=IBC dir=inout}
B 5 67.5 7.5 72.5 12.5 {name=IBT dir=inout}
B 5 67.5 27.5 72.5 32.5 {name=VCMO dir=out}
B 5 67.5 47.5 72.5 52.5 {name=VCMI dir=out}
T {VDD} -45 -56 0 0 0.15 0.15 {}
T {VSS} -45 -36 0 0 0.15 0.15 {}
T {IB1} 45 -56 0 1 0.15 0.15 {}
T {IB2} 45 -36 0 1 0.15 0.15 {}
T {IBC} 45 -16 0 1 0.15 0.15 {}
T {IBT} 45 4 0 1 0.15 0.15 {}
T {VCMO} 45 24 0 1 0.15 0.15 {}
T {VCMI} 45 44 0 1 0.15 0.15 {}
T {@symname} -45 75 0 0 0.2 0.2 {}
T {@name} -45 -90 0 0 0.2 0.2 {}
