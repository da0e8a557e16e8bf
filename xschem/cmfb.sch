v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cc stays on the outputs, Cr shares on P1 and refreshes to VCMO - VBC on P2} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=CC1 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=CMC}
T {Cc about 200 fF} -260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -300 0 0 {name=CC2 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -330 0 1 {name=l3 lab=OUTN}
C {lab_pin.sym} -150 -270 0 1 {name=l4 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CR1 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l5 lab=AP}
C {lab_pin.sym} 0 -270 0 1 {name=l6 lab=BP}
T {Cr about 50 fF: a quarter of Cc, so CMC settles 0.8 per cycle} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -300 0 0 {name=CR2 model=cap_cmim w=5.6e-6 l=5.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 1 {name=l7 lab=AN}
C {lab_pin.sym} 150 -270 0 1 {name=l8 lab=BN}
C {xschem/tgate.sym} -300 -100 0 0 {name=XS1}
C {lab_pin.sym} -270 -150 0 1 {name=l101 lab=P1B}
C {lab_pin.sym} -360 -100 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} -240 -100 0 1 {name=l10 lab=AP}
C {lab_pin.sym} -300 -150 0 0 {name=l11 lab=P1}
C {lab_pin.sym} -320 -50 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -280 -50 0 1 {name=l13 lab=VSS}
C {xschem/tgate.sym} -100 -100 0 0 {name=XS2}
C {lab_pin.sym} -70 -150 0 1 {name=l102 lab=P1B}
C {lab_pin.sym} -160 -100 0 0 {name=l14 lab=CMC}
C {lab_pin.sym} -40 -100 0 1 {name=l15 lab=BP}
C {lab_pin.sym} -100 -150 0 0 {name=l16 lab=P1}
C {lab_pin.sym} -120 -50 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -80 -50 0 1 {name=l18 lab=VSS}
C {xschem/tgate.sym} 100 -100 0 0 {name=XS3}
C {lab_pin.sym} 130 -150 0 1 {name=l103 lab=P1B}
C {lab_pin.sym} 40 -100 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} 160 -100 0 1 {name=l20 lab=AN}
C {lab_pin.sym} 100 -150 0 0 {name=l21 lab=P1}
C {lab_pin.sym} 80 -50 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l23 lab=VSS}
C {xschem/tgate.sym} 300 -100 0 0 {name=XS4}
C {lab_pin.sym} 330 -150 0 1 {name=l104 lab=P1B}
C {lab_pin.sym} 240 -100 0 0 {name=l24 lab=CMC}
C {lab_pin.sym} 360 -100 0 1 {name=l25 lab=BN}
C {lab_pin.sym} 300 -150 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 280 -50 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 320 -50 0 1 {name=l28 lab=VSS}
C {xschem/tgate.sym} -300 50 0 0 {name=XS5}
C {lab_pin.sym} -270 0 0 1 {name=l105 lab=P2B}
C {lab_pin.sym} -360 50 0 0 {name=l29 lab=VCMO}
C {lab_pin.sym} -240 50 0 1 {name=l30 lab=AP}
C {lab_pin.sym} -300 0 0 0 {name=l31 lab=P2}
C {lab_pin.sym} -320 100 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} -280 100 0 1 {name=l33 lab=VSS}
C {xschem/tgate.sym} -100 50 0 0 {name=XS6}
C {lab_pin.sym} -70 0 0 1 {name=l106 lab=P2B}
C {lab_pin.sym} -160 50 0 0 {name=l34 lab=VBC}
C {lab_pin.sym} -40 50 0 1 {name=l35 lab=BP}
C {lab_pin.sym} -100 0 0 0 {name=l36 lab=P2}
C {lab_pin.sym} -120 100 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -80 100 0 1 {name=l38 lab=VSS}
C {xschem/tgate.sym} 100 50 0 0 {name=XS7}
C {lab_pin.sym} 130 0 0 1 {name=l107 lab=P2B}
C {lab_pin.sym} 40 50 0 0 {name=l39 lab=VCMO}
C {lab_pin.sym} 160 50 0 1 {name=l40 lab=AN}
C {lab_pin.sym} 100 0 0 0 {name=l41 lab=P2}
C {lab_pin.sym} 80 100 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 120 100 0 1 {name=l43 lab=VSS}
C {xschem/tgate.sym} 300 50 0 0 {name=XS8}
C {lab_pin.sym} 330 0 0 1 {name=l108 lab=P2B}
C {lab_pin.sym} 240 50 0 0 {name=l44 lab=VBC}
C {lab_pin.sym} 360 50 0 1 {name=l45 lab=BN}
C {lab_pin.sym} 300 0 0 0 {name=l46 lab=P2}
C {lab_pin.sym} 280 100 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l48 lab=VSS}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -700 -380 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -700 -360 0 0 {name=p3 lab=CMC}
C {ipin.sym} -700 -340 0 0 {name=p4 lab=VCMO}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=VBC}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=P1}
C {ipin.sym} -700 -290 0 0 {name=p10 lab=P1B}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=P2}
C {ipin.sym} -700 -270 0 0 {name=p11 lab=P2B}
C {iopin.sym} -700 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -700 -240 0 0 {name=p9 lab=VSS}
