v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: unit branches from the IB diode} -900 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -650 0 0 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -650 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -880 -680 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -880 -620 0 1 {name=l3 lab=IB}
C {lab_pin.sym} -880 -650 0 1 {name=l4 lab=VDD}
T {PMOS unit 16u/4u at 4 uA, long for matching} -840 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -520 0 0 {name=MPBC l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -520 0 0 {name=l5 lab=IB}
C {lab_pin.sym} -880 -550 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -880 -490 0 1 {name=l7 lab=VBC}
C {lab_pin.sym} -880 -520 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -400 0 0 {name=MNBC l=20u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -400 0 0 {name=l9 lab=VBC}
C {lab_pin.sym} -880 -430 0 1 {name=l10 lab=VBC}
C {lab_pin.sym} -880 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -880 -400 0 1 {name=l12 lab=VSS}
T {VBC: sink replica at 4 uA, the balance point of CMC. Its length follows MN1A and MN2A, since a 10u replica left the output common mode 25 to 40 mV low} -840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -270 0 0 {name=MPBN l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -270 0 0 {name=l13 lab=IB}
C {lab_pin.sym} -880 -300 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -880 -240 0 1 {name=l15 lab=VCN}
C {lab_pin.sym} -880 -270 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -150 0 0 {name=MNBN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -150 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} -880 -180 0 1 {name=l18 lab=VCN}
C {lab_pin.sym} -880 -120 0 1 {name=l19 lab=RN}
C {lab_pin.sym} -880 -150 0 1 {name=l20 lab=VSS}
T {bias branches at 2 uA to save current} -840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -880 -40 0 0 {name=RBN w=0.5e-6 l=47.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -880 -70 0 1 {name=l21 lab=RN}
C {lab_pin.sym} -880 -10 0 1 {name=l22 lab=VSS}
T {140k rhigh sets the sink drain voltage} -840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -500 -640 0 0 {name=RBP w=0.5e-6 l=30.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -670 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -500 -610 0 1 {name=l24 lab=RP}
T {90k rhigh for the PMOS top sources} -460 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -520 0 0 {name=MPBP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -520 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} -500 -550 0 1 {name=l26 lab=RP}
C {lab_pin.sym} -500 -490 0 1 {name=l27 lab=VCP}
C {lab_pin.sym} -500 -520 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -400 0 0 {name=MNBP l=10u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -400 0 0 {name=l29 lab=VBC}
C {lab_pin.sym} -500 -430 0 1 {name=l30 lab=VCP}
C {lab_pin.sym} -500 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -500 -400 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=MPT l=4u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -650 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 20 -680 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 -620 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 -650 0 1 {name=l36 lab=VDD}
T {12 uA} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -520 0 0 {name=MP1 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -520 0 0 {name=l37 lab=INP}
C {lab_pin.sym} -120 -550 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} -120 -490 0 1 {name=l39 lab=FP}
C {lab_pin.sym} -120 -520 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -520 0 0 {name=MP2 l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -520 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 160 -550 0 1 {name=l42 lab=TAIL}
C {lab_pin.sym} 160 -490 0 1 {name=l43 lab=FN}
C {lab_pin.sym} 160 -520 0 1 {name=l44 lab=TAIL}
T {64u/2u: sigma(Vos) of the pair about 0.28 mV} 200 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -650 0 0 {name=MP5 l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -650 0 0 {name=l45 lab=IB}
C {lab_pin.sym} 420 -680 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 420 -620 0 1 {name=l47 lab=TOPN}
C {lab_pin.sym} 420 -650 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -650 0 0 {name=MP6 l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -650 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 720 -680 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 720 -620 0 1 {name=l51 lab=TOPP}
C {lab_pin.sym} 720 -650 0 1 {name=l52 lab=VDD}
T {6 uA a side, 96 um2 each for matching} 760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=MP7 l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -520 0 0 {name=l53 lab=VCP}
C {lab_pin.sym} 420 -550 0 1 {name=l54 lab=TOPN}
C {lab_pin.sym} 420 -490 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 420 -520 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -520 0 0 {name=MP8 l=0.5u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -520 0 0 {name=l57 lab=VCP}
C {lab_pin.sym} 720 -550 0 1 {name=l58 lab=TOPP}
C {lab_pin.sym} 720 -490 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 720 -520 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MN3 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l61 lab=VCN}
C {lab_pin.sym} 420 -410 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 420 -350 0 1 {name=l63 lab=FP}
C {lab_pin.sym} 420 -380 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MN4 l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -380 0 0 {name=l65 lab=VCN}
C {lab_pin.sym} 720 -410 0 1 {name=l66 lab=OUTP}
C {lab_pin.sym} 720 -350 0 1 {name=l67 lab=FN}
C {lab_pin.sym} 720 -380 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -230 0 0 {name=MN1A l=20u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -230 0 0 {name=l69 lab=VBC}
C {lab_pin.sym} 320 -260 0 1 {name=l70 lab=FP}
C {lab_pin.sym} 320 -200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 -230 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -230 0 0 {name=MN1B l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -230 0 0 {name=l73 lab=CMC}
C {lab_pin.sym} 470 -260 0 1 {name=l74 lab=FP}
C {lab_pin.sym} 470 -200 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 470 -230 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -230 0 0 {name=MN2A l=20u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -230 0 0 {name=l77 lab=VBC}
C {lab_pin.sym} 670 -260 0 1 {name=l78 lab=FN}
C {lab_pin.sym} 670 -200 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 670 -230 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -230 0 0 {name=MN2B l=10u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l81 lab=CMC}
C {lab_pin.sym} 820 -260 0 1 {name=l82 lab=FN}
C {lab_pin.sym} 820 -200 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 -230 0 1 {name=l84 lab=VSS}
T {12 uA a side. MN1A and MN2A are 24u/20u because the sinks carried most of the offset. MN1B and MN2B stay at 6u/10u to keep the load on CMC} 860 -240 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -760 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -740 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -720 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1200 -680 0 0 {name=p7 lab=CMC}
C {iopin.sym} -1200 -660 0 0 {name=p8 lab=IB}
C {opin.sym} -1200 -640 0 0 {name=p9 lab=VBC}
