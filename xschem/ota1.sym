v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
T {INP} -65 -36 0 0 0.15 0.15 {}
L 4 -90 -10 -70 -10 {}
T {INN} -65 -16 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
T {CMC} -65 4 0 0 0.15 0.15 {}
L 4 -90 30 -70 30 {}
T {IB} -65 24 0 0 0.15 0.15 {}
L 4 70 -30 90 -30 {}
T {OUTP} 65 -36 0 1 0.15 0.15 {}
L 4 70 -10 90 -10 {}
T {OUTN} 65 -16 0 1 0.15 0.15 {}
L 4 70 10 90 10 {}
T {VBC} 65 4 0 1 0.15 0.15 {}
L 4 -50 50 -50 70 {}
T {VDD} -54 46 1 1 0.15 0.15 {}
L 4 -30 50 -30 70 {}
T {VSS} -34 46 1 1 0.15 0.15 {}
L 4 -10 50 -10 70 {}
T {FP} -14 46 1 1 0.15 0.15 {}
L 4 10 50 10 70 {}
T {FN} 6 46 1 1 0.15 0.15 {}
B 5 -52.5 67.5 -47.5 72.5 {name=VDD dir=inout}
B 5 -32.5 67.5 -27.5 72.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=INP dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=INN dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=OUTP dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=OUTN dir=out}
B 5 -92.5 7.5 -87.5 12.5 {name=CMC dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=IB dir=inout}
B 5 -12.5 67.5 -7.5 72.5 {name=FP dir=inout}
B 5 7.5 67.5 12.5 72.5 {name=FN dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=VBC dir=out}
T {@symname} -30 -90 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
