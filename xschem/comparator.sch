v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -20 -1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=MN1 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -1100 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -1130 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 20 -1070 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -1100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=MN2 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -1100 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 220 -1130 0 1 {name=l6 lab=SA1}
C {lab_pin.sym} 220 -1070 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -1100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=MN3 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1100 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 420 -1130 0 1 {name=l10 lab=SA2}
C {lab_pin.sym} 420 -1070 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -1100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1100 0 0 {name=MN4 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1100 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 620 -1130 0 1 {name=l14 lab=SB1}
C {lab_pin.sym} 620 -1070 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -1100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1100 0 0 {name=MN5 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1100 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 820 -1130 0 1 {name=l18 lab=SB2}
C {lab_pin.sym} 820 -1070 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -1100 0 1 {name=l20 lab=VSS}
T {IB diode 6u/6u takes 2 uA of the 6 uA shared by the three comparators} 960 -1130 0 0 0.2 0.2 {}
T {four copies of the diode, 2 uA each, one source a side of each degenerated pair. Their mismatch moves the trip point by dI*R/2, so they are 36 um2 each} 960 -1110 0 0 0.2 0.2 {}
T {differential-difference preamp} -20 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MN6 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 20 -930 0 1 {name=l22 lab=AN}
C {lab_pin.sym} 20 -870 0 1 {name=l23 lab=SA1}
C {lab_pin.sym} 20 -900 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MN7 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 220 -930 0 1 {name=l26 lab=AP}
C {lab_pin.sym} 220 -870 0 1 {name=l27 lab=SA2}
C {lab_pin.sym} 220 -900 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MN8 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -900 0 0 {name=l29 lab=THP}
C {lab_pin.sym} 420 -930 0 1 {name=l30 lab=AP}
C {lab_pin.sym} 420 -870 0 1 {name=l31 lab=SB1}
C {lab_pin.sym} 420 -900 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=MN9 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -900 0 0 {name=l33 lab=THN}
C {lab_pin.sym} 620 -930 0 1 {name=l34 lab=AN}
C {lab_pin.sym} 620 -870 0 1 {name=l35 lab=SB2}
C {lab_pin.sym} 620 -900 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rhigh.sym} 800 -900 0 0 {name=R1 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -930 0 1 {name=l37 lab=SA1}
C {lab_pin.sym} 800 -870 0 1 {name=l38 lab=SA2}
C {sg13g2_pr/rhigh.sym} 900 -900 0 0 {name=R2 w=0.5u l=18u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -930 0 1 {name=l39 lab=SB1}
C {lab_pin.sym} 900 -870 0 1 {name=l40 lab=SB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -900 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -900 0 0 {name=l41 lab=AP}
C {lab_pin.sym} 1020 -930 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -870 0 1 {name=l43 lab=AP}
C {lab_pin.sym} 1020 -900 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -900 0 0 {name=l45 lab=AN}
C {lab_pin.sym} 1220 -930 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 -870 0 1 {name=l47 lab=AN}
C {lab_pin.sym} 1220 -900 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -900 0 0 {name=MP3 l=4u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -900 0 0 {name=l49 lab=AN}
C {lab_pin.sym} 1420 -930 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1420 -870 0 1 {name=l51 lab=AP}
C {lab_pin.sym} 1420 -900 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -900 0 0 {name=MP4 l=4u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -900 0 0 {name=l53 lab=AP}
C {lab_pin.sym} 1620 -930 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1620 -870 0 1 {name=l55 lab=AN}
C {lab_pin.sym} 1620 -900 0 1 {name=l56 lab=VDD}
T {pairs 6u/1.5u (about 28 fF at each x2 input): the long channel lowers VT, so the sources keep headroom with x2 at 0.54 V at ss_cold} 1760 -950 0 0 0.2 0.2 {}
T {x2 sits at VDD/2 but the ladder at 0.6 V, so the two pairs see tails with different drain voltages.} 1760 -930 0 0 0.2 0.2 {}
T {With about 50 kOhm of rhigh degeneration each pair's differential current is nearly Vin/R, so the drain difference of the tails moves the trip point by under 0.6 mV.} 1760 -910 0 0 0.2 0.2 {}
T {loads 4u/4u with 3.2u/4u cross-coupled: gain 3 to 4 over corners, no hysteresis. At W/L = 1 the drains sit high enough that the pairs stay out of triode at ss, 1.08 V, 105 C} 1760 -890 0 0 0.2 0.2 {}
T {StrongARM latch, PMOS input for the low preamp common mode} -20 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l57 lab=LATB}
C {lab_pin.sym} 20 -730 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 20 -670 0 1 {name=l59 lab=ST}
C {lab_pin.sym} 20 -700 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l61 lab=AP}
C {lab_pin.sym} 220 -730 0 1 {name=l62 lab=ST}
C {lab_pin.sym} 220 -670 0 1 {name=l63 lab=XP}
C {lab_pin.sym} 220 -700 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l65 lab=AN}
C {lab_pin.sym} 420 -730 0 1 {name=l66 lab=ST}
C {lab_pin.sym} 420 -670 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 420 -700 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l69 lab=ON}
C {lab_pin.sym} 620 -730 0 1 {name=l70 lab=XP}
C {lab_pin.sym} 620 -670 0 1 {name=l71 lab=OP}
C {lab_pin.sym} 620 -700 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP9 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -700 0 0 {name=l73 lab=OP}
C {lab_pin.sym} 820 -730 0 1 {name=l74 lab=XN}
C {lab_pin.sym} 820 -670 0 1 {name=l75 lab=ON}
C {lab_pin.sym} 820 -700 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MN10 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l77 lab=ON}
C {lab_pin.sym} 1020 -730 0 1 {name=l78 lab=OP}
C {lab_pin.sym} 1020 -670 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 -700 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MN11 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -700 0 0 {name=l81 lab=OP}
C {lab_pin.sym} 1220 -730 0 1 {name=l82 lab=ON}
C {lab_pin.sym} 1220 -670 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 -700 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l85 lab=LATB}
C {lab_pin.sym} 20 -530 0 1 {name=l86 lab=OP}
C {lab_pin.sym} 20 -470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l89 lab=LATB}
C {lab_pin.sym} 220 -530 0 1 {name=l90 lab=ON}
C {lab_pin.sym} 220 -470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l93 lab=LATB}
C {lab_pin.sym} 420 -530 0 1 {name=l94 lab=XP}
C {lab_pin.sym} 420 -470 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 -500 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l97 lab=LATB}
C {lab_pin.sym} 620 -530 0 1 {name=l98 lab=XN}
C {lab_pin.sym} 620 -470 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l101 lab=CLK}
C {lab_pin.sym} 820 -530 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 820 -470 0 1 {name=l103 lab=LATB}
C {lab_pin.sym} 820 -500 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l105 lab=CLK}
C {lab_pin.sym} 1020 -530 0 1 {name=l106 lab=LATB}
C {lab_pin.sym} 1020 -470 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 -500 0 1 {name=l108 lab=VSS}
T {input pair 4u/0.5u and cross-coupled 2u/0.26u for matching, still far inside 14 ns at ss_cold} 1360 -730 0 0 0.2 0.2 {}
T {tail 2u at minimum length} 1360 -690 0 0 0.2 0.2 {}
T {reset switches 0.5u and the CLK inverter near minimum: they only clear the latch's own nodes} 1360 -670 0 0 0.2 0.2 {}
T {every latch node is pulled to VSS while CLK is low, so no decision is carried over} 1360 -710 0 0 0.2 0.2 {}
T {SR latch, holds while both latch outputs are low} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l109 lab=QB}
C {lab_pin.sym} 20 -330 0 1 {name=l110 lab=n1}
C {lab_pin.sym} 20 -270 0 1 {name=l111 lab=Q}
C {lab_pin.sym} 20 -300 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l113 lab=OP}
C {lab_pin.sym} 220 -330 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l115 lab=n1}
C {lab_pin.sym} 220 -300 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l117 lab=OP}
C {lab_pin.sym} 420 -330 0 1 {name=l118 lab=Q}
C {lab_pin.sym} 420 -270 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 620 -330 0 1 {name=l122 lab=Q}
C {lab_pin.sym} 620 -270 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l125 lab=Q}
C {lab_pin.sym} 20 -130 0 1 {name=l126 lab=n2}
C {lab_pin.sym} 20 -70 0 1 {name=l127 lab=QB}
C {lab_pin.sym} 20 -100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l129 lab=ON}
C {lab_pin.sym} 220 -130 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l131 lab=n2}
C {lab_pin.sym} 220 -100 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l133 lab=ON}
C {lab_pin.sym} 420 -130 0 1 {name=l134 lab=QB}
C {lab_pin.sym} 420 -70 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l137 lab=Q}
C {lab_pin.sym} 620 -130 0 1 {name=l138 lab=QB}
C {lab_pin.sym} 620 -70 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l140 lab=VSS}
T {NOR pull-ups 2u in series: Q drives two dacunit D inputs and their route, about 30 fF} 760 -130 0 0 0.2 0.2 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=THP}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=THN}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=CLK}
C {opin.sym} -600 -660 0 0 {name=p8 lab=Q}
C {opin.sym} -600 -640 0 0 {name=p9 lab=QB}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=IB}
