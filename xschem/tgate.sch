v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS L 0.4u and PMOS L 0.2u: the longer channels have the lower VT in this kit and close the mid-rail dead band at ss_cold} 100 -130 0 0 0.2 0.2 {}
T {W 4u / 6.5u: smallest gate area that keeps R_on under 4.5 kOhm from 0.15 to 0.95 V at ss_cold} 100 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -100 0 0 {name=MN2 l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -100 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 80 -130 0 1 {name=l10 lab=A}
C {lab_pin.sym} 80 -70 0 1 {name=l11 lab=B}
C {lab_pin.sym} 80 -100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=MP2 l=0.2u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 80 -30 0 1 {name=l14 lab=A}
C {lab_pin.sym} 80 30 0 1 {name=l15 lab=B}
C {lab_pin.sym} 80 0 0 1 {name=l16 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=ENB}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
