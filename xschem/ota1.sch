v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: unit branches from the IB diode} -900 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -650 0 0 {name=MPB l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -650 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -880 -680 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -880 -620 0 1 {name=l3 lab=IB}
C {lab_pin.sym} -880 -650 0 1 {name=l4 lab=VDD}
T {PMOS unit 16u/1u at 4 uA for the tail and VBC branch; NMOS unit 16u/8u at 4 uA for the sinks, VCP and PT} -840 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -520 0 0 {name=MPBC l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -520 0 0 {name=l5 lab=IB}
C {lab_pin.sym} -880 -550 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -880 -490 0 1 {name=l7 lab=VBC}
C {lab_pin.sym} -880 -520 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -400 0 0 {name=MNBC l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -400 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} -880 -430 0 1 {name=l10 lab=VBC}
C {lab_pin.sym} -880 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -880 -400 0 1 {name=l12 lab=VSS}
T {VBC: sink replica at 4 uA and L = 8u like the sinks, the balance point of CMC} -840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -640 0 0 {name=RBP w=0.5e-6 l=87.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -670 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -500 -610 0 1 {name=l24 lab=RP}
T {45k rppd: 4 uA x R sets the drop across the PMOS top sources} -460 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -520 0 0 {name=MPBP l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -520 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} -500 -550 0 1 {name=l26 lab=RP}
C {lab_pin.sym} -500 -490 0 1 {name=l27 lab=VCP}
C {lab_pin.sym} -500 -520 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -400 0 0 {name=MNBP l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -400 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} -500 -430 0 1 {name=l30 lab=VCP}
C {lab_pin.sym} -500 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -500 -400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MPT l=1u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -650 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 20 -680 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 -620 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 -650 0 1 {name=l36 lab=VDD}
T {40 uA, no cascode: only 0.15 V left at ss_cold with VG at VCMI + 0.12 V. The extra 8 uA over the first cut lowers the folded thermal noise against the loads} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -520 0 0 {name=MP1 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -520 0 0 {name=l37 lab=INP}
C {lab_pin.sym} -120 -550 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} -120 -490 0 1 {name=l39 lab=FP}
C {lab_pin.sym} -120 -520 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -520 0 0 {name=MP2 l=1u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -520 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 160 -550 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 160 -490 0 1 {name=l43 lab=FN}
C {lab_pin.sym} 160 -520 0 1 {name=l44 lab=TAIL}
T {192u/1u: weak inversion for gm near 0.45 mS. 288u/1.5u lowered the noise by 1.3 uV but its gate capacitance on the virtual grounds left the phi1 loop with no unity crossing at ss_cold} 200 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=MP5 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -650 0 0 {name=l45 lab=PT}
C {lab_pin.sym} 420 -680 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 420 -620 0 1 {name=l47 lab=TOPN}
C {lab_pin.sym} 420 -650 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=MP6 l=4u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -650 0 0 {name=l49 lab=PT}
C {lab_pin.sym} 720 -680 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 720 -620 0 1 {name=l51 lab=TOPP}
C {lab_pin.sym} 720 -650 0 1 {name=l52 lab=VDD}
T {16 uA a side. L = 4u from their own diode (PT): the 1u sources were the largest flicker source of the first cut} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=MP7 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -520 0 0 {name=l53 lab=VCP}
C {lab_pin.sym} 420 -550 0 1 {name=l54 lab=TOPN}
C {lab_pin.sym} 420 -490 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 420 -520 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=MP8 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -520 0 0 {name=l57 lab=VCP}
C {lab_pin.sym} 720 -550 0 1 {name=l58 lab=TOPP}
C {lab_pin.sym} 720 -490 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 720 -520 0 1 {name=l60 lab=VDD}
T {cascodes in weak inversion keep the swing} 760 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MN3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l61 lab=BG3}
C {lab_pin.sym} 420 -410 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 420 -350 0 1 {name=l63 lab=FP}
C {lab_pin.sym} 420 -380 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MN4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -380 0 0 {name=l65 lab=BG4}
C {lab_pin.sym} 720 -410 0 1 {name=l66 lab=OUTP}
C {lab_pin.sym} 720 -350 0 1 {name=l67 lab=FN}
C {lab_pin.sym} 720 -380 0 1 {name=l68 lab=VSS}
T {16u/1u: a small gate for the booster to drive} 760 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -230 0 0 {name=MN1A l=8u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l69 lab=VBC}
C {lab_pin.sym} 320 -260 0 1 {name=l70 lab=FP}
C {lab_pin.sym} 320 -200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 -230 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -230 0 0 {name=MN1B l=8u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -230 0 0 {name=l73 lab=CMC}
C {lab_pin.sym} 470 -260 0 1 {name=l74 lab=FP}
C {lab_pin.sym} 470 -200 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 470 -230 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -230 0 0 {name=MN2A l=8u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -230 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} 670 -260 0 1 {name=l78 lab=FN}
C {lab_pin.sym} 670 -200 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 670 -230 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -230 0 0 {name=MN2B l=8u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l81 lab=CMC}
C {lab_pin.sym} 820 -260 0 1 {name=l82 lab=FN}
C {lab_pin.sym} 820 -200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 -230 0 1 {name=l84 lab=VSS}
T {40 uA a side: 20 pair + 16 cascode + about 4 of trim; 3 of 10 replica units on CMC. L = 8u at the same W/L for flicker, with Vdsat unchanged against FP} 860 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -650 0 0 {name=MPG3 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -650 0 0 {name=l85 lab=PT}
C {lab_pin.sym} 1020 -680 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1020 -620 0 1 {name=l87 lab=BG3}
C {lab_pin.sym} 1020 -650 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MNG3 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=l89 lab=FP}
C {lab_pin.sym} 1020 -410 0 1 {name=l90 lab=BG3}
C {lab_pin.sym} 1020 -350 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -650 0 0 {name=MPG4 l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -650 0 0 {name=l93 lab=PT}
C {lab_pin.sym} 1220 -680 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1220 -620 0 1 {name=l95 lab=BG4}
C {lab_pin.sym} 1220 -650 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=MNG4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=l97 lab=FN}
C {lab_pin.sym} 1220 -410 0 1 {name=l98 lab=BG4}
C {lab_pin.sym} 1220 -350 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 -380 0 1 {name=l100 lab=VSS}
T {8u/2u boosters at 4 uA (sources on PT, L = 4u, for flicker) regulate the NMOS cascodes, whose own gm/gds is only about 30 in this kit; FP sits at one Vgs, about 0.25 V} 1000 -760 0 0 0.2 0.2 {}
T {PT: 4 uA diode at L = 4u for the top sources and boosters, fed by a replica sink} -900 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -240 0 0 {name=MPBT l=4u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -240 0 0 {name=l201 lab=PT}
C {lab_pin.sym} -880 -270 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} -880 -210 0 1 {name=l203 lab=PT}
C {lab_pin.sym} -880 -240 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -130 0 0 {name=MNBT l=8u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -130 0 0 {name=l205 lab=VBC}
C {lab_pin.sym} -880 -160 0 1 {name=l206 lab=PT}
C {lab_pin.sym} -880 -100 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} -880 -130 0 1 {name=l208 lab=VSS}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -740 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -720 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1200 -680 0 0 {name=p7 lab=CMC}
C {iopin.sym} -1200 -660 0 0 {name=p8 lab=IB}
C {iopin.sym} -1200 -640 0 0 {name=p9 lab=FP}
C {iopin.sym} -1200 -620 0 0 {name=p10 lab=FN}
C {opin.sym} -1200 -600 0 0 {name=p11 lab=VBC}
