v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
L 4 -20 -160 -20 -140 {}
L 4 20 140 20 160 {}
L 4 -80 -120 -60 -120 {}
T {D} -56 -126 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
T {DB} -56 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {SAMPLE} -56 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {SAMPLEB} -56 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {REF} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {PARK} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {PARKB} -56 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {INP} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {INN} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {REFP} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {REFN} -56 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {CM} -56 94 0 0 0.15 0.15 {}
L 4 60 -120 80 -120 {}
T {BP} 56 -126 0 1 0.15 0.15 {}
L 4 60 -100 80 -100 {}
T {BN} 56 -106 0 1 0.15 0.15 {}
T {@symname} -60 -180 0 0 0.2 0.2 {}
T {@name} 60 -180 0 0 0.2 0.2 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=VDD dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=VSS dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=D dir=in}
B 5 -82.5 -102.5 -77.5 -97.5 {name=DB dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=SAMPLE dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SAMPLEB dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=REF dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PARK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=PARKB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=REFP dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=REFN dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=CM dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=BP dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=BN dir=inout}
