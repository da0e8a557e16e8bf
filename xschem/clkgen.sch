v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} -20 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -900 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -930 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -900 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 220 -930 0 1 {name=l6 lab=CLKB}
C {lab_pin.sym} 220 -870 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -900 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -900 0 0 {name=l9 lab=CLKB}
C {lab_pin.sym} 420 -930 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -870 0 1 {name=l11 lab=CLKI}
C {lab_pin.sym} 420 -900 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -900 0 0 {name=l13 lab=CLKB}
C {lab_pin.sym} 620 -930 0 1 {name=l14 lab=CLKI}
C {lab_pin.sym} 620 -870 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -900 0 1 {name=l16 lab=VSS}
T {phase 1: waits for F2, the delayed P2D} -20 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} 20 -730 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 -670 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 -700 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l21 lab=F2}
C {lab_pin.sym} 220 -730 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 220 -670 0 1 {name=l23 lab=A1}
C {lab_pin.sym} 220 -700 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -700 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 420 -730 0 1 {name=l26 lab=A1}
C {lab_pin.sym} 420 -670 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -700 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -700 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -700 0 0 {name=l29 lab=F2}
C {lab_pin.sym} 620 -730 0 1 {name=l30 lab=A1}
C {lab_pin.sym} 620 -670 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -700 0 0 {name=l33 lab=A1}
C {lab_pin.sym} 820 -730 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -670 0 1 {name=l35 lab=P1PRE}
C {lab_pin.sym} 820 -700 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l37 lab=A1}
C {lab_pin.sym} 1020 -730 0 1 {name=l38 lab=P1PRE}
C {lab_pin.sym} 1020 -670 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -700 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MP13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -700 0 0 {name=l41 lab=P1PRE}
C {lab_pin.sym} 1220 -730 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1220 -670 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 1220 -700 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -700 0 0 {name=MN13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -700 0 0 {name=l45 lab=P1PRE}
C {lab_pin.sym} 1420 -730 0 1 {name=l46 lab=P1}
C {lab_pin.sym} 1420 -670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1420 -700 0 1 {name=l48 lab=VSS}
T {P1D, 3 ns after P1 on both edges} -20 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP14 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l49 lab=P1}
C {lab_pin.sym} 20 -530 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l51 lab=S1}
C {lab_pin.sym} 20 -500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MN14 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l53 lab=P1}
C {lab_pin.sym} 220 -530 0 1 {name=l54 lab=S1}
C {lab_pin.sym} 220 -470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 1 {name=l57 lab=S1}
C {lab_pin.sym} 400 -470 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l59 lab=S1}
C {lab_pin.sym} 620 -530 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 620 -470 0 1 {name=l61 lab=S1B}
C {lab_pin.sym} 620 -500 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l63 lab=S1}
C {lab_pin.sym} 820 -530 0 1 {name=l64 lab=S1B}
C {lab_pin.sym} 820 -470 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 820 -500 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l67 lab=S1B}
C {lab_pin.sym} 1020 -530 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 -470 0 1 {name=l69 lab=P1DPRE}
C {lab_pin.sym} 1020 -500 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l71 lab=S1B}
C {lab_pin.sym} 1220 -530 0 1 {name=l72 lab=P1DPRE}
C {lab_pin.sym} 1220 -470 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 -500 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MP17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l75 lab=P1DPRE}
C {lab_pin.sym} 1420 -530 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1420 -470 0 1 {name=l77 lab=P1D}
C {lab_pin.sym} 1420 -500 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MN17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -500 0 0 {name=l79 lab=P1DPRE}
C {lab_pin.sym} 1620 -530 0 1 {name=l80 lab=P1D}
C {lab_pin.sym} 1620 -470 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1620 -500 0 1 {name=l82 lab=VSS}
T {F1, falls 8 ns after P1D} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP18 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l83 lab=P1D}
C {lab_pin.sym} 20 -330 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l85 lab=T1}
C {lab_pin.sym} 20 -300 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MN18 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l87 lab=P1D}
C {lab_pin.sym} 220 -330 0 1 {name=l88 lab=T1}
C {lab_pin.sym} 220 -270 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C2 model=cap_cmim w=4.3e-6 l=4.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l91 lab=T1}
C {lab_pin.sym} 400 -270 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l93 lab=T1}
C {lab_pin.sym} 620 -330 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l95 lab=F1}
C {lab_pin.sym} 620 -300 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l97 lab=T1}
C {lab_pin.sym} 820 -330 0 1 {name=l98 lab=F1}
C {lab_pin.sym} 820 -270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l100 lab=VSS}
T {phase 2: waits for F1, the delayed P1D} -20 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l101 lab=CLKI}
C {lab_pin.sym} 20 70 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 20 100 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l105 lab=F1}
C {lab_pin.sym} 220 70 0 1 {name=l106 lab=n2}
C {lab_pin.sym} 220 130 0 1 {name=l107 lab=A2}
C {lab_pin.sym} 220 100 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l109 lab=CLKI}
C {lab_pin.sym} 420 70 0 1 {name=l110 lab=A2}
C {lab_pin.sym} 420 130 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l113 lab=F1}
C {lab_pin.sym} 620 70 0 1 {name=l114 lab=A2}
C {lab_pin.sym} 620 130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l117 lab=A2}
C {lab_pin.sym} 820 70 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 820 130 0 1 {name=l119 lab=P2PRE}
C {lab_pin.sym} 820 100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l121 lab=A2}
C {lab_pin.sym} 1020 70 0 1 {name=l122 lab=P2PRE}
C {lab_pin.sym} 1020 130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP33 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l125 lab=P2PRE}
C {lab_pin.sym} 1220 70 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l127 lab=P2}
C {lab_pin.sym} 1220 100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN33 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l129 lab=P2PRE}
C {lab_pin.sym} 1420 70 0 1 {name=l130 lab=P2}
C {lab_pin.sym} 1420 130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l132 lab=VSS}
T {P2D, 3 ns after P2 on both edges} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP34 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l133 lab=P2}
C {lab_pin.sym} 20 270 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l135 lab=S2}
C {lab_pin.sym} 20 300 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN34 l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l137 lab=P2}
C {lab_pin.sym} 220 270 0 1 {name=l138 lab=S2}
C {lab_pin.sym} 220 330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l141 lab=S2}
C {lab_pin.sym} 400 330 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l143 lab=S2}
C {lab_pin.sym} 620 270 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l145 lab=S2B}
C {lab_pin.sym} 620 300 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l147 lab=S2}
C {lab_pin.sym} 820 270 0 1 {name=l148 lab=S2B}
C {lab_pin.sym} 820 330 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l151 lab=S2B}
C {lab_pin.sym} 1020 270 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1020 330 0 1 {name=l153 lab=P2DPRE}
C {lab_pin.sym} 1020 300 0 1 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l155 lab=S2B}
C {lab_pin.sym} 1220 270 0 1 {name=l156 lab=P2DPRE}
C {lab_pin.sym} 1220 330 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MP37 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l159 lab=P2DPRE}
C {lab_pin.sym} 1420 270 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1420 330 0 1 {name=l161 lab=P2D}
C {lab_pin.sym} 1420 300 0 1 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN37 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l163 lab=P2DPRE}
C {lab_pin.sym} 1620 270 0 1 {name=l164 lab=P2D}
C {lab_pin.sym} 1620 330 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l166 lab=VSS}
T {F2, falls 8 ns after P2D} -20 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP38 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l167 lab=P2D}
C {lab_pin.sym} 20 470 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l169 lab=T2}
C {lab_pin.sym} 20 500 0 1 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN38 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l171 lab=P2D}
C {lab_pin.sym} 220 470 0 1 {name=l172 lab=T2}
C {lab_pin.sym} 220 530 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C4 model=cap_cmim w=4.3e-6 l=4.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l175 lab=T2}
C {lab_pin.sym} 400 530 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l177 lab=T2}
C {lab_pin.sym} 620 470 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l179 lab=F2}
C {lab_pin.sym} 620 500 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l181 lab=T2}
C {lab_pin.sym} 820 470 0 1 {name=l182 lab=F2}
C {lab_pin.sym} 820 530 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l184 lab=VSS}
T {LAT: high from the fall of P1 until CLK rises} -20 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l185 lab=P1}
C {lab_pin.sym} 20 870 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l187 lab=n3}
C {lab_pin.sym} 20 900 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MP51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l189 lab=CLKI}
C {lab_pin.sym} 220 870 0 1 {name=l190 lab=n3}
C {lab_pin.sym} 220 930 0 1 {name=l191 lab=LATB}
C {lab_pin.sym} 220 900 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l193 lab=P1}
C {lab_pin.sym} 420 870 0 1 {name=l194 lab=LATB}
C {lab_pin.sym} 420 930 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l197 lab=CLKI}
C {lab_pin.sym} 620 870 0 1 {name=l198 lab=LATB}
C {lab_pin.sym} 620 930 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l201 lab=LATB}
C {lab_pin.sym} 820 870 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l203 lab=LATI}
C {lab_pin.sym} 820 900 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MN52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l205 lab=LATB}
C {lab_pin.sym} 1020 870 0 1 {name=l206 lab=LATI}
C {lab_pin.sym} 1020 930 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l209 lab=LATI}
C {lab_pin.sym} 1220 870 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1220 930 0 1 {name=l211 lab=LAT}
C {lab_pin.sym} 1220 900 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MN53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l213 lab=LATI}
C {lab_pin.sym} 1420 870 0 1 {name=l214 lab=LAT}
C {lab_pin.sym} 1420 930 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l216 lab=VSS}
T {slow stages: long channels charge a MIM cap, which keeps the delays within about 30 % over corners} 1400 -500 0 0 0.2 0.2 {}
T {only the falling edge of F1 and F2 is slow, so the rising edge need not be matched} 1400 -300 0 0 0.2 0.2 {}
T {drivers 4u/8u: up to 0.5 pF of switch gates on each phase} 1400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -740 0 0 {name=p4 lab=P1}
C {opin.sym} -600 -720 0 0 {name=p5 lab=P1D}
C {opin.sym} -600 -700 0 0 {name=p6 lab=P2}
C {opin.sym} -600 -680 0 0 {name=p7 lab=P2D}
C {opin.sym} -600 -660 0 0 {name=p8 lab=LAT}
T {complements for the transmission gates: one inverter each, in place of the one that every gate had} 1800 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MP60 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l1001 lab=P1}
C {lab_pin.sym} 1820 -730 0 1 {name=l1002 lab=VDD}
C {lab_pin.sym} 1820 -670 0 1 {name=l1003 lab=P1B}
C {lab_pin.sym} 1820 -700 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MN60 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -700 0 0 {name=l1005 lab=P1}
C {lab_pin.sym} 2020 -730 0 1 {name=l1006 lab=P1B}
C {lab_pin.sym} 2020 -670 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 2020 -700 0 1 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -500 0 0 {name=l1009 lab=P1D}
C {lab_pin.sym} 1820 -530 0 1 {name=l1010 lab=VDD}
C {lab_pin.sym} 1820 -470 0 1 {name=l1011 lab=P1DB}
C {lab_pin.sym} 1820 -500 0 1 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MN61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -500 0 0 {name=l1013 lab=P1D}
C {lab_pin.sym} 2020 -530 0 1 {name=l1014 lab=P1DB}
C {lab_pin.sym} 2020 -470 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 2020 -500 0 1 {name=l1016 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MP62 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l1017 lab=P2}
C {lab_pin.sym} 1820 70 0 1 {name=l1018 lab=VDD}
C {lab_pin.sym} 1820 130 0 1 {name=l1019 lab=P2B}
C {lab_pin.sym} 1820 100 0 1 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN62 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l1021 lab=P2}
C {lab_pin.sym} 2020 70 0 1 {name=l1022 lab=P2B}
C {lab_pin.sym} 2020 130 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l1024 lab=VSS}
T {P1B and P2B carry the PMOS gates of 16 transmission gates each, P1DB only the two of the x branch} 1800 -760 0 0 0.2 0.2 {}
C {opin.sym} -600 -640 0 0 {name=p9 lab=P1B}
C {opin.sym} -600 -620 0 0 {name=p10 lab=P1DB}
C {opin.sym} -600 -600 0 0 {name=p11 lab=P2B}
