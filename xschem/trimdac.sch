v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, IBT / 16 per unit} -1000 -900 0 0 0.3 0.3 {}
T {unit 2u/16u: sigma(Iu) about 0.7 % from the kit's mismatch, flat down to 0.3 V of Vsd} -1000 -780 0 0 0.2 0.2 {}
T {bit 0: 1 units} -1000 -740 0 0 0.25 0.25 {}
T {bit 1: 2 units} -1000 -580 0 0 0.25 0.25 {}
T {bit 2: 4 units} -1000 -420 0 0 0.25 0.25 {}
T {bit 3: 8 units} -1000 -260 0 0 0.25 0.25 {}
T {bit 4: 16 units} -1000 -100 0 0 0.25 0.25 {}
T {bit 5: 32 units} -1000 60 0 0 0.25 0.25 {}
T {half cells: two units in series give Iu/2} -1000 320 0 0 0.25 0.25 {}
T {steering pairs} 600 -900 0 0 0.3 0.3 {}
T {Each pair sits in the n-well of its cell node, so the switch keeps no body effect} 600 -880 0 0 0.2 0.2 {}
T {and still turns on with FP or FN at 0.2 V and VDD at 1.08 V.} 600 -862 0 0 0.2 0.2 {}
T {Switch width scales with the weight so every cell node sits at the same voltage.} 600 -844 0 0 0.2 0.2 {}
T {always on, keeps halfa at the same drop as halfb} 800 -60 0 0 0.2 0.2 {}
T {CALM high moves halfb to FP: a half-step shift} 800 100 0 0 0.2 0.2 {}
T {control buffers} 1100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -840 0 0 {name=MD0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -840 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -940 -870 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -940 -810 0 1 {name=l3 lab=IB}
C {lab_pin.sym} -940 -840 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -840 0 0 {name=MD1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 -840 0 0 {name=l5 lab=IB}
C {lab_pin.sym} -850 -870 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -850 -810 0 1 {name=l7 lab=IB}
C {lab_pin.sym} -850 -840 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -840 0 0 {name=MD2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -840 0 0 {name=l9 lab=IB}
C {lab_pin.sym} -760 -870 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -760 -810 0 1 {name=l11 lab=IB}
C {lab_pin.sym} -760 -840 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 -840 0 0 {name=MD3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 -840 0 0 {name=l13 lab=IB}
C {lab_pin.sym} -670 -870 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -670 -810 0 1 {name=l15 lab=IB}
C {lab_pin.sym} -670 -840 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -840 0 0 {name=MD4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -840 0 0 {name=l17 lab=IB}
C {lab_pin.sym} -580 -870 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} -580 -810 0 1 {name=l19 lab=IB}
C {lab_pin.sym} -580 -840 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -510 -840 0 0 {name=MD5 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -840 0 0 {name=l21 lab=IB}
C {lab_pin.sym} -490 -870 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -490 -810 0 1 {name=l23 lab=IB}
C {lab_pin.sym} -490 -840 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -840 0 0 {name=MD6 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -840 0 0 {name=l25 lab=IB}
C {lab_pin.sym} -400 -870 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -400 -810 0 1 {name=l27 lab=IB}
C {lab_pin.sym} -400 -840 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -840 0 0 {name=MD7 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -350 -840 0 0 {name=l29 lab=IB}
C {lab_pin.sym} -310 -870 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -310 -810 0 1 {name=l31 lab=IB}
C {lab_pin.sym} -310 -840 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -840 0 0 {name=MD8 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -840 0 0 {name=l33 lab=IB}
C {lab_pin.sym} -220 -870 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -220 -810 0 1 {name=l35 lab=IB}
C {lab_pin.sym} -220 -840 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -840 0 0 {name=MD9 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -840 0 0 {name=l37 lab=IB}
C {lab_pin.sym} -130 -870 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -130 -810 0 1 {name=l39 lab=IB}
C {lab_pin.sym} -130 -840 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -840 0 0 {name=MD10 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -840 0 0 {name=l41 lab=IB}
C {lab_pin.sym} -40 -870 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -40 -810 0 1 {name=l43 lab=IB}
C {lab_pin.sym} -40 -840 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 -840 0 0 {name=MD11 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 -840 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 50 -870 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 50 -810 0 1 {name=l47 lab=IB}
C {lab_pin.sym} 50 -840 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -840 0 0 {name=MD12 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -840 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 140 -870 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 140 -810 0 1 {name=l51 lab=IB}
C {lab_pin.sym} 140 -840 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 210 -840 0 0 {name=MD13 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 -840 0 0 {name=l53 lab=IB}
C {lab_pin.sym} 230 -870 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 230 -810 0 1 {name=l55 lab=IB}
C {lab_pin.sym} 230 -840 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -840 0 0 {name=MD14 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -840 0 0 {name=l57 lab=IB}
C {lab_pin.sym} 320 -870 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 320 -810 0 1 {name=l59 lab=IB}
C {lab_pin.sym} 320 -840 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -840 0 0 {name=MD15 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -840 0 0 {name=l61 lab=IB}
C {lab_pin.sym} 410 -870 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 410 -810 0 1 {name=l63 lab=IB}
C {lab_pin.sym} 410 -840 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -680 0 0 {name=MU0_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -680 0 0 {name=l65 lab=IB}
C {lab_pin.sym} -940 -710 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -940 -650 0 1 {name=l67 lab=cell0}
C {lab_pin.sym} -940 -680 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -520 0 0 {name=MU1_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -520 0 0 {name=l69 lab=IB}
C {lab_pin.sym} -940 -550 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -940 -490 0 1 {name=l71 lab=cell1}
C {lab_pin.sym} -940 -520 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -520 0 0 {name=MU1_1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 -520 0 0 {name=l73 lab=IB}
C {lab_pin.sym} -850 -550 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -850 -490 0 1 {name=l75 lab=cell1}
C {lab_pin.sym} -850 -520 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -360 0 0 {name=MU2_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -360 0 0 {name=l77 lab=IB}
C {lab_pin.sym} -940 -390 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} -940 -330 0 1 {name=l79 lab=cell2}
C {lab_pin.sym} -940 -360 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -360 0 0 {name=MU2_1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 -360 0 0 {name=l81 lab=IB}
C {lab_pin.sym} -850 -390 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} -850 -330 0 1 {name=l83 lab=cell2}
C {lab_pin.sym} -850 -360 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -360 0 0 {name=MU2_2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -360 0 0 {name=l85 lab=IB}
C {lab_pin.sym} -760 -390 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} -760 -330 0 1 {name=l87 lab=cell2}
C {lab_pin.sym} -760 -360 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 -360 0 0 {name=MU2_3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 -360 0 0 {name=l89 lab=IB}
C {lab_pin.sym} -670 -390 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -670 -330 0 1 {name=l91 lab=cell2}
C {lab_pin.sym} -670 -360 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -200 0 0 {name=MU3_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -200 0 0 {name=l93 lab=IB}
C {lab_pin.sym} -940 -230 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} -940 -170 0 1 {name=l95 lab=cell3}
C {lab_pin.sym} -940 -200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -200 0 0 {name=MU3_1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 -200 0 0 {name=l97 lab=IB}
C {lab_pin.sym} -850 -230 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} -850 -170 0 1 {name=l99 lab=cell3}
C {lab_pin.sym} -850 -200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -200 0 0 {name=MU3_2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -200 0 0 {name=l101 lab=IB}
C {lab_pin.sym} -760 -230 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} -760 -170 0 1 {name=l103 lab=cell3}
C {lab_pin.sym} -760 -200 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 -200 0 0 {name=MU3_3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 -200 0 0 {name=l105 lab=IB}
C {lab_pin.sym} -670 -230 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -670 -170 0 1 {name=l107 lab=cell3}
C {lab_pin.sym} -670 -200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MU3_4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l109 lab=IB}
C {lab_pin.sym} -580 -230 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} -580 -170 0 1 {name=l111 lab=cell3}
C {lab_pin.sym} -580 -200 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -510 -200 0 0 {name=MU3_5 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -200 0 0 {name=l113 lab=IB}
C {lab_pin.sym} -490 -230 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} -490 -170 0 1 {name=l115 lab=cell3}
C {lab_pin.sym} -490 -200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -200 0 0 {name=MU3_6 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -200 0 0 {name=l117 lab=IB}
C {lab_pin.sym} -400 -230 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} -400 -170 0 1 {name=l119 lab=cell3}
C {lab_pin.sym} -400 -200 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -200 0 0 {name=MU3_7 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -350 -200 0 0 {name=l121 lab=IB}
C {lab_pin.sym} -310 -230 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} -310 -170 0 1 {name=l123 lab=cell3}
C {lab_pin.sym} -310 -200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -40 0 0 {name=MU4_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -40 0 0 {name=l125 lab=IB}
C {lab_pin.sym} -940 -70 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -940 -10 0 1 {name=l127 lab=cell4}
C {lab_pin.sym} -940 -40 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 -40 0 0 {name=MU4_1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 -40 0 0 {name=l129 lab=IB}
C {lab_pin.sym} -850 -70 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} -850 -10 0 1 {name=l131 lab=cell4}
C {lab_pin.sym} -850 -40 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -40 0 0 {name=MU4_2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 -40 0 0 {name=l133 lab=IB}
C {lab_pin.sym} -760 -70 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} -760 -10 0 1 {name=l135 lab=cell4}
C {lab_pin.sym} -760 -40 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 -40 0 0 {name=MU4_3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 -40 0 0 {name=l137 lab=IB}
C {lab_pin.sym} -670 -70 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} -670 -10 0 1 {name=l139 lab=cell4}
C {lab_pin.sym} -670 -40 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -40 0 0 {name=MU4_4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -40 0 0 {name=l141 lab=IB}
C {lab_pin.sym} -580 -70 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} -580 -10 0 1 {name=l143 lab=cell4}
C {lab_pin.sym} -580 -40 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -510 -40 0 0 {name=MU4_5 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 -40 0 0 {name=l145 lab=IB}
C {lab_pin.sym} -490 -70 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} -490 -10 0 1 {name=l147 lab=cell4}
C {lab_pin.sym} -490 -40 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -40 0 0 {name=MU4_6 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -40 0 0 {name=l149 lab=IB}
C {lab_pin.sym} -400 -70 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} -400 -10 0 1 {name=l151 lab=cell4}
C {lab_pin.sym} -400 -40 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -40 0 0 {name=MU4_7 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -350 -40 0 0 {name=l153 lab=IB}
C {lab_pin.sym} -310 -70 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} -310 -10 0 1 {name=l155 lab=cell4}
C {lab_pin.sym} -310 -40 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -40 0 0 {name=MU4_8 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -40 0 0 {name=l157 lab=IB}
C {lab_pin.sym} -220 -70 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} -220 -10 0 1 {name=l159 lab=cell4}
C {lab_pin.sym} -220 -40 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -40 0 0 {name=MU4_9 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 -40 0 0 {name=l161 lab=IB}
C {lab_pin.sym} -130 -70 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} -130 -10 0 1 {name=l163 lab=cell4}
C {lab_pin.sym} -130 -40 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -40 0 0 {name=MU4_10 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -40 0 0 {name=l165 lab=IB}
C {lab_pin.sym} -40 -70 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} -40 -10 0 1 {name=l167 lab=cell4}
C {lab_pin.sym} -40 -40 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 -40 0 0 {name=MU4_11 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 -40 0 0 {name=l169 lab=IB}
C {lab_pin.sym} 50 -70 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 50 -10 0 1 {name=l171 lab=cell4}
C {lab_pin.sym} 50 -40 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -40 0 0 {name=MU4_12 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -40 0 0 {name=l173 lab=IB}
C {lab_pin.sym} 140 -70 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 140 -10 0 1 {name=l175 lab=cell4}
C {lab_pin.sym} 140 -40 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 210 -40 0 0 {name=MU4_13 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 -40 0 0 {name=l177 lab=IB}
C {lab_pin.sym} 230 -70 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 230 -10 0 1 {name=l179 lab=cell4}
C {lab_pin.sym} 230 -40 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=MU4_14 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l181 lab=IB}
C {lab_pin.sym} 320 -70 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 320 -10 0 1 {name=l183 lab=cell4}
C {lab_pin.sym} 320 -40 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -40 0 0 {name=MU4_15 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -40 0 0 {name=l185 lab=IB}
C {lab_pin.sym} 410 -70 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 410 -10 0 1 {name=l187 lab=cell4}
C {lab_pin.sym} 410 -40 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 120 0 0 {name=MU5_0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 120 0 0 {name=l189 lab=IB}
C {lab_pin.sym} -940 90 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} -940 150 0 1 {name=l191 lab=cell5}
C {lab_pin.sym} -940 120 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 120 0 0 {name=MU5_1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 120 0 0 {name=l193 lab=IB}
C {lab_pin.sym} -850 90 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} -850 150 0 1 {name=l195 lab=cell5}
C {lab_pin.sym} -850 120 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 120 0 0 {name=MU5_2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 120 0 0 {name=l197 lab=IB}
C {lab_pin.sym} -760 90 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} -760 150 0 1 {name=l199 lab=cell5}
C {lab_pin.sym} -760 120 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 120 0 0 {name=MU5_3 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 120 0 0 {name=l201 lab=IB}
C {lab_pin.sym} -670 90 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} -670 150 0 1 {name=l203 lab=cell5}
C {lab_pin.sym} -670 120 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 120 0 0 {name=MU5_4 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 120 0 0 {name=l205 lab=IB}
C {lab_pin.sym} -580 90 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} -580 150 0 1 {name=l207 lab=cell5}
C {lab_pin.sym} -580 120 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -510 120 0 0 {name=MU5_5 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 120 0 0 {name=l209 lab=IB}
C {lab_pin.sym} -490 90 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} -490 150 0 1 {name=l211 lab=cell5}
C {lab_pin.sym} -490 120 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 120 0 0 {name=MU5_6 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 120 0 0 {name=l213 lab=IB}
C {lab_pin.sym} -400 90 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} -400 150 0 1 {name=l215 lab=cell5}
C {lab_pin.sym} -400 120 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 120 0 0 {name=MU5_7 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -350 120 0 0 {name=l217 lab=IB}
C {lab_pin.sym} -310 90 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} -310 150 0 1 {name=l219 lab=cell5}
C {lab_pin.sym} -310 120 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 120 0 0 {name=MU5_8 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 120 0 0 {name=l221 lab=IB}
C {lab_pin.sym} -220 90 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} -220 150 0 1 {name=l223 lab=cell5}
C {lab_pin.sym} -220 120 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 120 0 0 {name=MU5_9 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 120 0 0 {name=l225 lab=IB}
C {lab_pin.sym} -130 90 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} -130 150 0 1 {name=l227 lab=cell5}
C {lab_pin.sym} -130 120 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 120 0 0 {name=MU5_10 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 0 {name=l229 lab=IB}
C {lab_pin.sym} -40 90 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} -40 150 0 1 {name=l231 lab=cell5}
C {lab_pin.sym} -40 120 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 120 0 0 {name=MU5_11 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 120 0 0 {name=l233 lab=IB}
C {lab_pin.sym} 50 90 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 50 150 0 1 {name=l235 lab=cell5}
C {lab_pin.sym} 50 120 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 120 0 0 {name=MU5_12 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l237 lab=IB}
C {lab_pin.sym} 140 90 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 140 150 0 1 {name=l239 lab=cell5}
C {lab_pin.sym} 140 120 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 210 120 0 0 {name=MU5_13 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 120 0 0 {name=l241 lab=IB}
C {lab_pin.sym} 230 90 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 230 150 0 1 {name=l243 lab=cell5}
C {lab_pin.sym} 230 120 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MU5_14 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l245 lab=IB}
C {lab_pin.sym} 320 90 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 320 150 0 1 {name=l247 lab=cell5}
C {lab_pin.sym} 320 120 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 120 0 0 {name=MU5_15 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 120 0 0 {name=l249 lab=IB}
C {lab_pin.sym} 410 90 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 410 150 0 1 {name=l251 lab=cell5}
C {lab_pin.sym} 410 120 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 220 0 0 {name=MU5_16 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 220 0 0 {name=l253 lab=IB}
C {lab_pin.sym} -940 190 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} -940 250 0 1 {name=l255 lab=cell5}
C {lab_pin.sym} -940 220 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 220 0 0 {name=MU5_17 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 220 0 0 {name=l257 lab=IB}
C {lab_pin.sym} -850 190 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} -850 250 0 1 {name=l259 lab=cell5}
C {lab_pin.sym} -850 220 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 220 0 0 {name=MU5_18 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -800 220 0 0 {name=l261 lab=IB}
C {lab_pin.sym} -760 190 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} -760 250 0 1 {name=l263 lab=cell5}
C {lab_pin.sym} -760 220 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -690 220 0 0 {name=MU5_19 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -710 220 0 0 {name=l265 lab=IB}
C {lab_pin.sym} -670 190 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} -670 250 0 1 {name=l267 lab=cell5}
C {lab_pin.sym} -670 220 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 220 0 0 {name=MU5_20 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 220 0 0 {name=l269 lab=IB}
C {lab_pin.sym} -580 190 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} -580 250 0 1 {name=l271 lab=cell5}
C {lab_pin.sym} -580 220 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -510 220 0 0 {name=MU5_21 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -530 220 0 0 {name=l273 lab=IB}
C {lab_pin.sym} -490 190 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} -490 250 0 1 {name=l275 lab=cell5}
C {lab_pin.sym} -490 220 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 220 0 0 {name=MU5_22 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 220 0 0 {name=l277 lab=IB}
C {lab_pin.sym} -400 190 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} -400 250 0 1 {name=l279 lab=cell5}
C {lab_pin.sym} -400 220 0 1 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 220 0 0 {name=MU5_23 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -350 220 0 0 {name=l281 lab=IB}
C {lab_pin.sym} -310 190 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} -310 250 0 1 {name=l283 lab=cell5}
C {lab_pin.sym} -310 220 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 220 0 0 {name=MU5_24 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 220 0 0 {name=l285 lab=IB}
C {lab_pin.sym} -220 190 0 1 {name=l286 lab=VDD}
C {lab_pin.sym} -220 250 0 1 {name=l287 lab=cell5}
C {lab_pin.sym} -220 220 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 220 0 0 {name=MU5_25 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -170 220 0 0 {name=l289 lab=IB}
C {lab_pin.sym} -130 190 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} -130 250 0 1 {name=l291 lab=cell5}
C {lab_pin.sym} -130 220 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 220 0 0 {name=MU5_26 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 220 0 0 {name=l293 lab=IB}
C {lab_pin.sym} -40 190 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} -40 250 0 1 {name=l295 lab=cell5}
C {lab_pin.sym} -40 220 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 220 0 0 {name=MU5_27 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10 220 0 0 {name=l297 lab=IB}
C {lab_pin.sym} 50 190 0 1 {name=l298 lab=VDD}
C {lab_pin.sym} 50 250 0 1 {name=l299 lab=cell5}
C {lab_pin.sym} 50 220 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 220 0 0 {name=MU5_28 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 220 0 0 {name=l301 lab=IB}
C {lab_pin.sym} 140 190 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 140 250 0 1 {name=l303 lab=cell5}
C {lab_pin.sym} 140 220 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 210 220 0 0 {name=MU5_29 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 220 0 0 {name=l305 lab=IB}
C {lab_pin.sym} 230 190 0 1 {name=l306 lab=VDD}
C {lab_pin.sym} 230 250 0 1 {name=l307 lab=cell5}
C {lab_pin.sym} 230 220 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MU5_30 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l309 lab=IB}
C {lab_pin.sym} 320 190 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 320 250 0 1 {name=l311 lab=cell5}
C {lab_pin.sym} 320 220 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 220 0 0 {name=MU5_31 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 220 0 0 {name=l313 lab=IB}
C {lab_pin.sym} 410 190 0 1 {name=l314 lab=VDD}
C {lab_pin.sym} 410 250 0 1 {name=l315 lab=cell5}
C {lab_pin.sym} 410 220 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 380 0 0 {name=MHA1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 380 0 0 {name=l317 lab=IB}
C {lab_pin.sym} -940 350 0 1 {name=l318 lab=VDD}
C {lab_pin.sym} -940 410 0 1 {name=l319 lab=halfa_mid}
C {lab_pin.sym} -940 380 0 1 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -870 380 0 0 {name=MHA2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -890 380 0 0 {name=l321 lab=IB}
C {lab_pin.sym} -850 350 0 1 {name=l322 lab=halfa_mid}
C {lab_pin.sym} -850 410 0 1 {name=l323 lab=halfa}
C {lab_pin.sym} -850 380 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 380 0 0 {name=MHB1 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 380 0 0 {name=l325 lab=IB}
C {lab_pin.sym} -660 350 0 1 {name=l326 lab=VDD}
C {lab_pin.sym} -660 410 0 1 {name=l327 lab=halfb_mid}
C {lab_pin.sym} -660 380 0 1 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 380 0 0 {name=MHB2 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -610 380 0 0 {name=l329 lab=IB}
C {lab_pin.sym} -570 350 0 1 {name=l330 lab=halfb_mid}
C {lab_pin.sym} -570 410 0 1 {name=l331 lab=halfb}
C {lab_pin.sym} -570 380 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -780 0 0 {name=MSP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -780 0 0 {name=l333 lab=t0_low}
C {lab_pin.sym} 660 -810 0 1 {name=l334 lab=cell0}
C {lab_pin.sym} 660 -750 0 1 {name=l335 lab=FP}
C {lab_pin.sym} 660 -780 0 1 {name=l336 lab=cell0}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -780 0 0 {name=MSN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -780 0 0 {name=l337 lab=t0_high}
C {lab_pin.sym} 780 -810 0 1 {name=l338 lab=cell0}
C {lab_pin.sym} 780 -750 0 1 {name=l339 lab=FN}
C {lab_pin.sym} 780 -780 0 1 {name=l340 lab=cell0}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -660 0 0 {name=MSP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -660 0 0 {name=l341 lab=t1_low}
C {lab_pin.sym} 660 -690 0 1 {name=l342 lab=cell1}
C {lab_pin.sym} 660 -630 0 1 {name=l343 lab=FP}
C {lab_pin.sym} 660 -660 0 1 {name=l344 lab=cell1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -660 0 0 {name=MSN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -660 0 0 {name=l345 lab=t1_high}
C {lab_pin.sym} 780 -690 0 1 {name=l346 lab=cell1}
C {lab_pin.sym} 780 -630 0 1 {name=l347 lab=FN}
C {lab_pin.sym} 780 -660 0 1 {name=l348 lab=cell1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -540 0 0 {name=MSP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -540 0 0 {name=l349 lab=t2_low}
C {lab_pin.sym} 660 -570 0 1 {name=l350 lab=cell2}
C {lab_pin.sym} 660 -510 0 1 {name=l351 lab=FP}
C {lab_pin.sym} 660 -540 0 1 {name=l352 lab=cell2}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -540 0 0 {name=MSN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -540 0 0 {name=l353 lab=t2_high}
C {lab_pin.sym} 780 -570 0 1 {name=l354 lab=cell2}
C {lab_pin.sym} 780 -510 0 1 {name=l355 lab=FN}
C {lab_pin.sym} 780 -540 0 1 {name=l356 lab=cell2}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -420 0 0 {name=MSP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -420 0 0 {name=l357 lab=t3_low}
C {lab_pin.sym} 660 -450 0 1 {name=l358 lab=cell3}
C {lab_pin.sym} 660 -390 0 1 {name=l359 lab=FP}
C {lab_pin.sym} 660 -420 0 1 {name=l360 lab=cell3}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -420 0 0 {name=MSN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -420 0 0 {name=l361 lab=t3_high}
C {lab_pin.sym} 780 -450 0 1 {name=l362 lab=cell3}
C {lab_pin.sym} 780 -390 0 1 {name=l363 lab=FN}
C {lab_pin.sym} 780 -420 0 1 {name=l364 lab=cell3}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=MSP4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -300 0 0 {name=l365 lab=t4_low}
C {lab_pin.sym} 660 -330 0 1 {name=l366 lab=cell4}
C {lab_pin.sym} 660 -270 0 1 {name=l367 lab=FP}
C {lab_pin.sym} 660 -300 0 1 {name=l368 lab=cell4}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MSN4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -300 0 0 {name=l369 lab=t4_high}
C {lab_pin.sym} 780 -330 0 1 {name=l370 lab=cell4}
C {lab_pin.sym} 780 -270 0 1 {name=l371 lab=FN}
C {lab_pin.sym} 780 -300 0 1 {name=l372 lab=cell4}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=MSP5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l373 lab=t5_low}
C {lab_pin.sym} 660 -210 0 1 {name=l374 lab=cell5}
C {lab_pin.sym} 660 -150 0 1 {name=l375 lab=FP}
C {lab_pin.sym} 660 -180 0 1 {name=l376 lab=cell5}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -180 0 0 {name=MSN5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -180 0 0 {name=l377 lab=t5_high}
C {lab_pin.sym} 780 -210 0 1 {name=l378 lab=cell5}
C {lab_pin.sym} 780 -150 0 1 {name=l379 lab=FN}
C {lab_pin.sym} 780 -180 0 1 {name=l380 lab=cell5}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MSPA l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 660 -90 0 1 {name=l382 lab=halfa}
C {lab_pin.sym} 660 -30 0 1 {name=l383 lab=FP}
C {lab_pin.sym} 660 -60 0 1 {name=l384 lab=halfa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=MSPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l385 lab=calm_low}
C {lab_pin.sym} 660 30 0 1 {name=l386 lab=halfb}
C {lab_pin.sym} 660 90 0 1 {name=l387 lab=FP}
C {lab_pin.sym} 660 60 0 1 {name=l388 lab=halfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 60 0 0 {name=MSNB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 60 0 0 {name=l389 lab=calm_high}
C {lab_pin.sym} 780 30 0 1 {name=l390 lab=halfb}
C {lab_pin.sym} 780 90 0 1 {name=l391 lab=FN}
C {lab_pin.sym} 780 60 0 1 {name=l392 lab=halfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -800 0 0 {name=MIPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -800 0 0 {name=l393 lab=T0}
C {lab_pin.sym} 1160 -830 0 1 {name=l394 lab=VDD}
C {lab_pin.sym} 1160 -770 0 1 {name=l395 lab=t0_low}
C {lab_pin.sym} 1160 -800 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -730 0 0 {name=MINT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l397 lab=T0}
C {lab_pin.sym} 1160 -760 0 1 {name=l398 lab=t0_low}
C {lab_pin.sym} 1160 -700 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 1160 -730 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -800 0 0 {name=MBPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -800 0 0 {name=l401 lab=t0_low}
C {lab_pin.sym} 1280 -830 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 1280 -770 0 1 {name=l403 lab=t0_high}
C {lab_pin.sym} 1280 -800 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -730 0 0 {name=MBNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -730 0 0 {name=l405 lab=t0_low}
C {lab_pin.sym} 1280 -760 0 1 {name=l406 lab=t0_high}
C {lab_pin.sym} 1280 -700 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 1280 -730 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -600 0 0 {name=MIPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -600 0 0 {name=l409 lab=T1}
C {lab_pin.sym} 1160 -630 0 1 {name=l410 lab=VDD}
C {lab_pin.sym} 1160 -570 0 1 {name=l411 lab=t1_low}
C {lab_pin.sym} 1160 -600 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -530 0 0 {name=MINT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l413 lab=T1}
C {lab_pin.sym} 1160 -560 0 1 {name=l414 lab=t1_low}
C {lab_pin.sym} 1160 -500 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 1160 -530 0 1 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -600 0 0 {name=MBPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -600 0 0 {name=l417 lab=t1_low}
C {lab_pin.sym} 1280 -630 0 1 {name=l418 lab=VDD}
C {lab_pin.sym} 1280 -570 0 1 {name=l419 lab=t1_high}
C {lab_pin.sym} 1280 -600 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -530 0 0 {name=MBNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -530 0 0 {name=l421 lab=t1_low}
C {lab_pin.sym} 1280 -560 0 1 {name=l422 lab=t1_high}
C {lab_pin.sym} 1280 -500 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 1280 -530 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=MIPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -400 0 0 {name=l425 lab=T2}
C {lab_pin.sym} 1160 -430 0 1 {name=l426 lab=VDD}
C {lab_pin.sym} 1160 -370 0 1 {name=l427 lab=t2_low}
C {lab_pin.sym} 1160 -400 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -330 0 0 {name=MINT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l429 lab=T2}
C {lab_pin.sym} 1160 -360 0 1 {name=l430 lab=t2_low}
C {lab_pin.sym} 1160 -300 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 1160 -330 0 1 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -400 0 0 {name=MBPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -400 0 0 {name=l433 lab=t2_low}
C {lab_pin.sym} 1280 -430 0 1 {name=l434 lab=VDD}
C {lab_pin.sym} 1280 -370 0 1 {name=l435 lab=t2_high}
C {lab_pin.sym} 1280 -400 0 1 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -330 0 0 {name=MBNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 0 {name=l437 lab=t2_low}
C {lab_pin.sym} 1280 -360 0 1 {name=l438 lab=t2_high}
C {lab_pin.sym} 1280 -300 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 1280 -330 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MIPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -200 0 0 {name=l441 lab=T3}
C {lab_pin.sym} 1160 -230 0 1 {name=l442 lab=VDD}
C {lab_pin.sym} 1160 -170 0 1 {name=l443 lab=t3_low}
C {lab_pin.sym} 1160 -200 0 1 {name=l444 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -130 0 0 {name=MINT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l445 lab=T3}
C {lab_pin.sym} 1160 -160 0 1 {name=l446 lab=t3_low}
C {lab_pin.sym} 1160 -100 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 1160 -130 0 1 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MBPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -200 0 0 {name=l449 lab=t3_low}
C {lab_pin.sym} 1280 -230 0 1 {name=l450 lab=VDD}
C {lab_pin.sym} 1280 -170 0 1 {name=l451 lab=t3_high}
C {lab_pin.sym} 1280 -200 0 1 {name=l452 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -130 0 0 {name=MBNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=l453 lab=t3_low}
C {lab_pin.sym} 1280 -160 0 1 {name=l454 lab=t3_high}
C {lab_pin.sym} 1280 -100 0 1 {name=l455 lab=VSS}
C {lab_pin.sym} 1280 -130 0 1 {name=l456 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MIPT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l457 lab=T4}
C {lab_pin.sym} 1160 -30 0 1 {name=l458 lab=VDD}
C {lab_pin.sym} 1160 30 0 1 {name=l459 lab=t4_low}
C {lab_pin.sym} 1160 0 0 1 {name=l460 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 70 0 0 {name=MINT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l461 lab=T4}
C {lab_pin.sym} 1160 40 0 1 {name=l462 lab=t4_low}
C {lab_pin.sym} 1160 100 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 1160 70 0 1 {name=l464 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MBPT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l465 lab=t4_low}
C {lab_pin.sym} 1280 -30 0 1 {name=l466 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l467 lab=t4_high}
C {lab_pin.sym} 1280 0 0 1 {name=l468 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 70 0 0 {name=MBNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 70 0 0 {name=l469 lab=t4_low}
C {lab_pin.sym} 1280 40 0 1 {name=l470 lab=t4_high}
C {lab_pin.sym} 1280 100 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 1280 70 0 1 {name=l472 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=MIPT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l473 lab=T5}
C {lab_pin.sym} 1160 170 0 1 {name=l474 lab=VDD}
C {lab_pin.sym} 1160 230 0 1 {name=l475 lab=t5_low}
C {lab_pin.sym} 1160 200 0 1 {name=l476 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 270 0 0 {name=MINT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l477 lab=T5}
C {lab_pin.sym} 1160 240 0 1 {name=l478 lab=t5_low}
C {lab_pin.sym} 1160 300 0 1 {name=l479 lab=VSS}
C {lab_pin.sym} 1160 270 0 1 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MBPT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l481 lab=t5_low}
C {lab_pin.sym} 1280 170 0 1 {name=l482 lab=VDD}
C {lab_pin.sym} 1280 230 0 1 {name=l483 lab=t5_high}
C {lab_pin.sym} 1280 200 0 1 {name=l484 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 270 0 0 {name=MBNT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l485 lab=t5_low}
C {lab_pin.sym} 1280 240 0 1 {name=l486 lab=t5_high}
C {lab_pin.sym} 1280 300 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 1280 270 0 1 {name=l488 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 400 0 0 {name=MIPCALM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 0 {name=l489 lab=CALM}
C {lab_pin.sym} 1160 370 0 1 {name=l490 lab=VDD}
C {lab_pin.sym} 1160 430 0 1 {name=l491 lab=calm_low}
C {lab_pin.sym} 1160 400 0 1 {name=l492 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 470 0 0 {name=MINCALM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l493 lab=CALM}
C {lab_pin.sym} 1160 440 0 1 {name=l494 lab=calm_low}
C {lab_pin.sym} 1160 500 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 1160 470 0 1 {name=l496 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MBPCALM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l497 lab=calm_low}
C {lab_pin.sym} 1280 370 0 1 {name=l498 lab=VDD}
C {lab_pin.sym} 1280 430 0 1 {name=l499 lab=calm_high}
C {lab_pin.sym} 1280 400 0 1 {name=l500 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 470 0 0 {name=MBNCALM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 470 0 0 {name=l501 lab=calm_low}
C {lab_pin.sym} 1280 440 0 1 {name=l502 lab=calm_high}
C {lab_pin.sym} 1280 500 0 1 {name=l503 lab=VSS}
C {lab_pin.sym} 1280 470 0 1 {name=l504 lab=VSS}
C {iopin.sym} -1300 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1300 -880 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1300 -860 0 0 {name=p3 lab=FP}
C {iopin.sym} -1300 -840 0 0 {name=p4 lab=FN}
C {ipin.sym} -1300 -820 0 0 {name=p5 lab=T0}
C {ipin.sym} -1300 -800 0 0 {name=p6 lab=T1}
C {ipin.sym} -1300 -780 0 0 {name=p7 lab=T2}
C {ipin.sym} -1300 -760 0 0 {name=p8 lab=T3}
C {ipin.sym} -1300 -740 0 0 {name=p9 lab=T4}
C {ipin.sym} -1300 -720 0 0 {name=p10 lab=T5}
C {ipin.sym} -1300 -700 0 0 {name=p11 lab=CALM}
C {iopin.sym} -1300 -680 0 0 {name=p12 lab=IB}
