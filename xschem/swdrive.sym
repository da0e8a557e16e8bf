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
T {P1D} -56 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {P2D} -56 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {CALM} -56 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {RST} -56 -6 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {SAMPLE} 56 -66 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {SAMPLEB} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {REF} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {PARK} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {PARKB} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {RSTB} 56 34 0 1 0.15 0.15 {}
T {@symname} -60 -120 0 0 0.2 0.2 {}
T {@name} 60 -120 0 0 0.2 0.2 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=P1D dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=P2D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CALM dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RST dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=SAMPLE dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=SAMPLEB dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=REF dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=PARK dir=out}
B 5 77.5 17.5 82.5 22.5 {name=PARKB dir=out}
B 5 77.5 37.5 82.5 42.5 {name=RSTB dir=out}
