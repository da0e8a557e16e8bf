v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements} -20 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=CALM}
C {lab_pin.sym} 20 -530 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=CALMB}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l5 lab=CALM}
C {lab_pin.sym} 220 -530 0 1 {name=l6 lab=CALMB}
C {lab_pin.sym} 220 -470 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 -500 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l9 lab=D}
C {lab_pin.sym} 420 -530 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -470 0 1 {name=l11 lab=DB}
C {lab_pin.sym} 420 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l13 lab=D}
C {lab_pin.sym} 620 -530 0 1 {name=l14 lab=DB}
C {lab_pin.sym} 620 -470 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l16 lab=VSS}
T {sample: P1D and not CALM} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=P1D}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=SAMPLEB}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l21 lab=CALMB}
C {lab_pin.sym} 220 -330 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l23 lab=SAMPLEB}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l25 lab=P1D}
C {lab_pin.sym} 420 -330 0 1 {name=l26 lab=SAMPLEB}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 420 -300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l29 lab=CALMB}
C {lab_pin.sym} 620 -330 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=SAMPLEB}
C {lab_pin.sym} 820 -330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=SAMPLE}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l37 lab=SAMPLEB}
C {lab_pin.sym} 1020 -330 0 1 {name=l38 lab=SAMPLE}
C {lab_pin.sym} 1020 -270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l40 lab=VSS}
T {reference: P2D, D and not CALM} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l41 lab=P2D}
C {lab_pin.sym} 20 -130 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l43 lab=DPOSB}
C {lab_pin.sym} 20 -100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l45 lab=D}
C {lab_pin.sym} 220 -130 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l47 lab=DPOSB}
C {lab_pin.sym} 220 -100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l49 lab=CALMB}
C {lab_pin.sym} 420 -130 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l51 lab=DPOSB}
C {lab_pin.sym} 420 -100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l53 lab=P2D}
C {lab_pin.sym} 620 -130 0 1 {name=l54 lab=DPOSB}
C {lab_pin.sym} 620 -70 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 620 -100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l57 lab=D}
C {lab_pin.sym} 820 -130 0 1 {name=l58 lab=n2}
C {lab_pin.sym} 820 -70 0 1 {name=l59 lab=n3}
C {lab_pin.sym} 820 -100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l61 lab=CALMB}
C {lab_pin.sym} 1020 -130 0 1 {name=l62 lab=n3}
C {lab_pin.sym} 1020 -70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l65 lab=DPOSB}
C {lab_pin.sym} 1220 -130 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l67 lab=DPOS}
C {lab_pin.sym} 1220 -100 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l69 lab=DPOSB}
C {lab_pin.sym} 1420 -130 0 1 {name=l70 lab=DPOS}
C {lab_pin.sym} 1420 -70 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l73 lab=P2D}
C {lab_pin.sym} 20 70 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l75 lab=DNEGB}
C {lab_pin.sym} 20 100 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l77 lab=DB}
C {lab_pin.sym} 220 70 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l79 lab=DNEGB}
C {lab_pin.sym} 220 100 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l81 lab=CALMB}
C {lab_pin.sym} 420 70 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 420 130 0 1 {name=l83 lab=DNEGB}
C {lab_pin.sym} 420 100 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l85 lab=P2D}
C {lab_pin.sym} 620 70 0 1 {name=l86 lab=DNEGB}
C {lab_pin.sym} 620 130 0 1 {name=l87 lab=n4}
C {lab_pin.sym} 620 100 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l89 lab=DB}
C {lab_pin.sym} 820 70 0 1 {name=l90 lab=n4}
C {lab_pin.sym} 820 130 0 1 {name=l91 lab=n5}
C {lab_pin.sym} 820 100 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l93 lab=CALMB}
C {lab_pin.sym} 1020 70 0 1 {name=l94 lab=n5}
C {lab_pin.sym} 1020 130 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l97 lab=DNEGB}
C {lab_pin.sym} 1220 70 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=l99 lab=DNEG}
C {lab_pin.sym} 1220 100 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l101 lab=DNEGB}
C {lab_pin.sym} 1420 70 0 1 {name=l102 lab=DNEG}
C {lab_pin.sym} 1420 130 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l104 lab=VSS}
T {park: CALM in either phase} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l105 lab=P1D}
C {lab_pin.sym} 20 270 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l107 lab=n6}
C {lab_pin.sym} 20 300 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l109 lab=P2D}
C {lab_pin.sym} 220 270 0 1 {name=l110 lab=n6}
C {lab_pin.sym} 220 330 0 1 {name=l111 lab=IDLE}
C {lab_pin.sym} 220 300 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l113 lab=P1D}
C {lab_pin.sym} 420 270 0 1 {name=l114 lab=IDLE}
C {lab_pin.sym} 420 330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l117 lab=P2D}
C {lab_pin.sym} 620 270 0 1 {name=l118 lab=IDLE}
C {lab_pin.sym} 620 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l121 lab=IDLE}
C {lab_pin.sym} 820 270 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 820 330 0 1 {name=l123 lab=n7}
C {lab_pin.sym} 820 300 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l125 lab=CALMB}
C {lab_pin.sym} 1020 270 0 1 {name=l126 lab=n7}
C {lab_pin.sym} 1020 330 0 1 {name=l127 lab=PARK}
C {lab_pin.sym} 1020 300 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l129 lab=IDLE}
C {lab_pin.sym} 1220 270 0 1 {name=l130 lab=PARK}
C {lab_pin.sym} 1220 330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MN17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l133 lab=CALMB}
C {lab_pin.sym} 1420 270 0 1 {name=l134 lab=PARK}
C {lab_pin.sym} 1420 330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l136 lab=VSS}
T {stacked PMOS 4u: PARK drives two tgates like the other enables} 1260 360 0 0 0.2 0.2 {}
T {enable drivers 1u/2u: each carries two tgate EN inputs, about 40 fF} 1260 -80 0 0 0.2 0.2 {}
T {switches, P side then N side} 0 500 0 0 0.3 0.3 {}
C {xschem/tgate.sym} 60 600 0 0 {name=x1}
C {lab_pin.sym} 0 600 0 0 {name=l137 lab=INP}
C {lab_pin.sym} 120 600 0 1 {name=l138 lab=BP}
C {lab_pin.sym} 60 550 0 0 {name=l139 lab=SAMPLE}
C {lab_pin.sym} 40 650 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 80 650 0 1 {name=l141 lab=VSS}
C {xschem/tgate.sym} 300 600 0 0 {name=x2}
C {lab_pin.sym} 240 600 0 0 {name=l142 lab=REFP}
C {lab_pin.sym} 360 600 0 1 {name=l143 lab=BP}
C {lab_pin.sym} 300 550 0 0 {name=l144 lab=DPOS}
C {lab_pin.sym} 280 650 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 320 650 0 1 {name=l146 lab=VSS}
C {xschem/tgate.sym} 540 600 0 0 {name=x3}
C {lab_pin.sym} 480 600 0 0 {name=l147 lab=REFN}
C {lab_pin.sym} 600 600 0 1 {name=l148 lab=BP}
C {lab_pin.sym} 540 550 0 0 {name=l149 lab=DNEG}
C {lab_pin.sym} 520 650 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 560 650 0 1 {name=l151 lab=VSS}
C {xschem/tgate.sym} 780 600 0 0 {name=x4}
C {lab_pin.sym} 720 600 0 0 {name=l152 lab=CM}
C {lab_pin.sym} 840 600 0 1 {name=l153 lab=BP}
C {lab_pin.sym} 780 550 0 0 {name=l154 lab=PARK}
C {lab_pin.sym} 760 650 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 800 650 0 1 {name=l156 lab=VSS}
C {xschem/tgate.sym} 60 800 0 0 {name=x5}
C {lab_pin.sym} 0 800 0 0 {name=l157 lab=INN}
C {lab_pin.sym} 120 800 0 1 {name=l158 lab=BN}
C {lab_pin.sym} 60 750 0 0 {name=l159 lab=SAMPLE}
C {lab_pin.sym} 40 850 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 80 850 0 1 {name=l161 lab=VSS}
C {xschem/tgate.sym} 300 800 0 0 {name=x6}
C {lab_pin.sym} 240 800 0 0 {name=l162 lab=REFN}
C {lab_pin.sym} 360 800 0 1 {name=l163 lab=BN}
C {lab_pin.sym} 300 750 0 0 {name=l164 lab=DPOS}
C {lab_pin.sym} 280 850 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 320 850 0 1 {name=l166 lab=VSS}
C {xschem/tgate.sym} 540 800 0 0 {name=x7}
C {lab_pin.sym} 480 800 0 0 {name=l167 lab=REFP}
C {lab_pin.sym} 600 800 0 1 {name=l168 lab=BN}
C {lab_pin.sym} 540 750 0 0 {name=l169 lab=DNEG}
C {lab_pin.sym} 520 850 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} 560 850 0 1 {name=l171 lab=VSS}
C {xschem/tgate.sym} 780 800 0 0 {name=x8}
C {lab_pin.sym} 720 800 0 0 {name=l172 lab=CM}
C {lab_pin.sym} 840 800 0 1 {name=l173 lab=BN}
C {lab_pin.sym} 780 750 0 0 {name=l174 lab=PARK}
C {lab_pin.sym} 760 850 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 800 850 0 1 {name=l176 lab=VSS}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=D}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=P1D}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=P2D}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=CALM}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=INP}
C {iopin.sym} -600 -660 0 0 {name=p8 lab=INN}
C {iopin.sym} -600 -640 0 0 {name=p9 lab=REFP}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=REFN}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=CM}
C {iopin.sym} -600 -580 0 0 {name=p12 lab=BP}
C {iopin.sym} -600 -560 0 0 {name=p13 lab=BN}
