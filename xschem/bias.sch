v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core} -900 -560 0 0 0.3 0.3 {}
T {K = 4 units, each W/L = 2 so the pair sits near weak inversion at 2 uA} -900 -360 0 0 0.2 0.2 {}
T {4 x 31.5u rppd, about 37 kOhm: 2 uA a branch at tt} -900 -200 0 0 0.2 0.2 {}
T {cascode gate} -400 -560 0 0 0.3 0.3 {}
T {quarter-size copies of a mirror unit and its cascode at 0.5 uA} -400 -250 0 0 0.2 0.2 {}
T {hold every output's mirror drain near the diode voltage of MN1,} -400 -230 0 0 0.2 0.2 {}
T {because these short-halo NMOS lose about 9 % of current per 100 mV of Vds} -400 -210 0 0 0.2 0.2 {}
T {start-up} -100 -560 0 0 0.3 0.3 {}
T {MPS1 pulls start high only while the core is off, MNS3 then drags pbias down} -100 -350 0 0 0.2 0.2 {}
T {current outputs} -900 -120 0 0 0.3 0.3 {}
T {IB1 and IB2 sink 4 uA, IBT 2 uA, from the consumers' PMOS diodes} -900 100 0 0 0.2 0.2 {}
T {IBC sources 6 uA into the comparators} -310 0 0 0 0.2 0.2 {}
T {VCMO and VCMI divider} -900 200 0 0 0.3 0.3 {}
T {4 x 50 kOhm rhigh, 6 uA at tt} -900 340 0 0 0.2 0.2 {}
T {29 pF a node: a 2 pF, 50 mV kick moves it 3 mV, and tau stays near 2 us at ss_cold} -380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -420 0 0 {name=MN1 l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -420 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -840 -450 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} -840 -390 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -840 -420 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -420 0 0 {name=MN2A l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -760 -420 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -720 -450 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} -720 -390 0 1 {name=l7 lab=degen}
C {lab_pin.sym} -720 -420 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -630 -420 0 0 {name=MN2B l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 -420 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -610 -450 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} -610 -390 0 1 {name=l11 lab=degen}
C {lab_pin.sym} -610 -420 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -420 0 0 {name=MN2C l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -420 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} -500 -450 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} -500 -390 0 1 {name=l15 lab=degen}
C {lab_pin.sym} -500 -420 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -410 -420 0 0 {name=MN2D l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -420 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} -390 -450 0 1 {name=l18 lab=pbias}
C {lab_pin.sym} -390 -390 0 1 {name=l19 lab=degen}
C {lab_pin.sym} -390 -420 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} -740 -260 0 0 {name=R1 w=1u l=31.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -740 -290 0 1 {name=l21 lab=degen}
C {lab_pin.sym} -740 -230 0 1 {name=l22 lab=degen1}
C {sg13g2_pr/rppd.sym} -630 -260 0 0 {name=R2 w=1u l=31.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -630 -290 0 1 {name=l23 lab=degen1}
C {lab_pin.sym} -630 -230 0 1 {name=l24 lab=degen2}
C {sg13g2_pr/rppd.sym} -520 -260 0 0 {name=R3 w=1u l=31.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -520 -290 0 1 {name=l25 lab=degen2}
C {lab_pin.sym} -520 -230 0 1 {name=l26 lab=degen3}
C {sg13g2_pr/rppd.sym} -410 -260 0 0 {name=R4 w=1u l=31.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -410 -290 0 1 {name=l27 lab=degen3}
C {lab_pin.sym} -410 -230 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -520 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 -520 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} -840 -550 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -840 -490 0 1 {name=l31 lab=nbias}
C {lab_pin.sym} -840 -520 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -520 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -760 -520 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} -720 -550 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -720 -490 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} -720 -520 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -520 0 0 {name=MP5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -520 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} -340 -550 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -340 -490 0 1 {name=l39 lab=ncas}
C {lab_pin.sym} -340 -520 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -420 0 0 {name=MN6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -420 0 0 {name=l41 lab=ncas}
C {lab_pin.sym} -340 -450 0 1 {name=l42 lab=ncas}
C {lab_pin.sym} -340 -390 0 1 {name=l43 lab=ncas_mid}
C {lab_pin.sym} -340 -420 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -320 0 0 {name=MN7 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -320 0 0 {name=l45 lab=ncas_mid}
C {lab_pin.sym} -340 -350 0 1 {name=l46 lab=ncas_mid}
C {lab_pin.sym} -340 -290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -340 -320 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -520 0 0 {name=MPS1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -520 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -40 -550 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -40 -490 0 1 {name=l51 lab=start}
C {lab_pin.sym} -40 -520 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -420 0 0 {name=MNS2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -420 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} -40 -450 0 1 {name=l54 lab=start}
C {lab_pin.sym} -40 -390 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -40 -420 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -420 0 0 {name=MNS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -420 0 0 {name=l57 lab=start}
C {lab_pin.sym} 80 -450 0 1 {name=l58 lab=pbias}
C {lab_pin.sym} 80 -390 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 80 -420 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 40 0 0 {name=MNIB1A l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 40 0 0 {name=l61 lab=nbias}
C {lab_pin.sym} -840 10 0 1 {name=l62 lab=ib1_a}
C {lab_pin.sym} -840 70 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -840 40 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -60 0 0 {name=MCIB1A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -60 0 0 {name=l65 lab=ncas}
C {lab_pin.sym} -840 -90 0 1 {name=l66 lab=IB1}
C {lab_pin.sym} -840 -30 0 1 {name=l67 lab=ib1_a}
C {lab_pin.sym} -840 -60 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 40 0 0 {name=MNIB1B l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -770 40 0 0 {name=l69 lab=nbias}
C {lab_pin.sym} -730 10 0 1 {name=l70 lab=ib1_b}
C {lab_pin.sym} -730 70 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -730 40 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 -60 0 0 {name=MCIB1B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -770 -60 0 0 {name=l73 lab=ncas}
C {lab_pin.sym} -730 -90 0 1 {name=l74 lab=IB1}
C {lab_pin.sym} -730 -30 0 1 {name=l75 lab=ib1_b}
C {lab_pin.sym} -730 -60 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 40 0 0 {name=MNIB2A l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -660 40 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} -620 10 0 1 {name=l78 lab=ib2_a}
C {lab_pin.sym} -620 70 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -620 40 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -60 0 0 {name=MCIB2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -660 -60 0 0 {name=l81 lab=ncas}
C {lab_pin.sym} -620 -90 0 1 {name=l82 lab=IB2}
C {lab_pin.sym} -620 -30 0 1 {name=l83 lab=ib2_a}
C {lab_pin.sym} -620 -60 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -530 40 0 0 {name=MNIB2B l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -550 40 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} -510 10 0 1 {name=l86 lab=ib2_b}
C {lab_pin.sym} -510 70 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -510 40 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -530 -60 0 0 {name=MCIB2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -550 -60 0 0 {name=l89 lab=ncas}
C {lab_pin.sym} -510 -90 0 1 {name=l90 lab=IB2}
C {lab_pin.sym} -510 -30 0 1 {name=l91 lab=ib2_b}
C {lab_pin.sym} -510 -60 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 40 0 0 {name=MNIBTA l=8u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 40 0 0 {name=l93 lab=nbias}
C {lab_pin.sym} -400 10 0 1 {name=l94 lab=ibt_a}
C {lab_pin.sym} -400 70 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} -400 40 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -60 0 0 {name=MCIBTA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -60 0 0 {name=l97 lab=ncas}
C {lab_pin.sym} -400 -90 0 1 {name=l98 lab=IBT}
C {lab_pin.sym} -400 -30 0 1 {name=l99 lab=ibt_a}
C {lab_pin.sym} -400 -60 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -310 -60 0 0 {name=MPIBCA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -60 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} -290 -90 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} -290 -30 0 1 {name=l103 lab=IBC}
C {lab_pin.sym} -290 -60 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MPIBCB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -60 0 0 {name=l105 lab=pbias}
C {lab_pin.sym} -180 -90 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -180 -30 0 1 {name=l107 lab=IBC}
C {lab_pin.sym} -180 -60 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -90 -60 0 0 {name=MPIBCC l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -110 -60 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} -70 -90 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} -70 -30 0 1 {name=l111 lab=IBC}
C {lab_pin.sym} -70 -60 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/rhigh.sym} -860 280 0 0 {name=RD1 w=1u l=35u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -860 250 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -860 310 0 1 {name=l114 lab=vtap}
C {sg13g2_pr/rhigh.sym} -750 280 0 0 {name=RD2 w=1u l=35u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -750 250 0 1 {name=l115 lab=vtap}
C {lab_pin.sym} -750 310 0 1 {name=l116 lab=VCMO}
C {sg13g2_pr/rhigh.sym} -640 280 0 0 {name=RD3 w=1u l=35u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -640 250 0 1 {name=l117 lab=VCMO}
C {lab_pin.sym} -640 310 0 1 {name=l118 lab=VCMI}
C {sg13g2_pr/rhigh.sym} -530 280 0 0 {name=RD4 w=1u l=35u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -530 250 0 1 {name=l119 lab=VCMI}
C {lab_pin.sym} -530 310 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -380 280 0 0 {name=CO1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -380 250 0 1 {name=l121 lab=VCMO}
C {lab_pin.sym} -380 310 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -20 280 0 0 {name=CI1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -20 250 0 1 {name=l123 lab=VCMI}
C {lab_pin.sym} -20 310 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -290 280 0 0 {name=CO2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -290 250 0 1 {name=l125 lab=VCMO}
C {lab_pin.sym} -290 310 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 70 280 0 0 {name=CI2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 70 250 0 1 {name=l127 lab=VCMI}
C {lab_pin.sym} 70 310 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 280 0 0 {name=CO3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -200 250 0 1 {name=l129 lab=VCMO}
C {lab_pin.sym} -200 310 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 280 0 0 {name=CI3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l131 lab=VCMI}
C {lab_pin.sym} 160 310 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -110 280 0 0 {name=CO4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} -110 250 0 1 {name=l133 lab=VCMO}
C {lab_pin.sym} -110 310 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 280 0 0 {name=CI4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 250 250 0 1 {name=l135 lab=VCMI}
C {lab_pin.sym} 250 310 0 1 {name=l136 lab=VSS}
C {iopin.sym} -1100 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -540 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1100 -520 0 0 {name=p3 lab=IB1}
C {iopin.sym} -1100 -500 0 0 {name=p4 lab=IB2}
C {iopin.sym} -1100 -480 0 0 {name=p5 lab=IBC}
C {iopin.sym} -1100 -460 0 0 {name=p6 lab=IBT}
C {opin.sym} -1100 -440 0 0 {name=p7 lab=VCMO}
C {opin.sym} -1100 -420 0 0 {name=p8 lab=VCMI}
