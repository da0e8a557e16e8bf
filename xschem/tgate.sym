v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 30 -50 30 -30 {}
L 4 -20 50 -20 30 {}
L 4 20 50 20 30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=EN dir=in}
B 5 27.5 -52.5 32.5 -47.5 {name=ENB dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=VDD dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=VSS dir=inout}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
