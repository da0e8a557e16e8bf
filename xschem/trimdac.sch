v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference diode, 28 units, (IBT + 2 x I(RC)) / 28 per unit} -1000 -900 0 0 0.3 0.3 {}
T {unit 2u/16u: sigma(Iu) about 0.7 % from the kit's mismatch, flat down to 0.3 V of Vsd.} -1000 -780 0 0 0.2 0.2 {}
T {Each bit is one device of n units at w = n x 2u, ng = n: its sigma is that of the n units,} -1000 -762 0 0 0.2 0.2 {}
T {and the layout draws the unit fingers, which LVS merges.} -1000 -744 0 0 0.2 0.2 {}
T {bit 0: 1 unit} -1000 -722 0 0 0.25 0.25 {}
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
T {CALM high moves halfb to FN: the search then ends on the nearest code} 800 100 0 0 0.2 0.2 {}
T {control buffers} 1100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -840 0 0 {name=MD l=16u w=56u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -840 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -940 -870 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -940 -810 0 1 {name=l3 lab=IB}
C {lab_pin.sym} -940 -840 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -680 0 0 {name=MU0 l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -680 0 0 {name=l65 lab=IB}
C {lab_pin.sym} -940 -710 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -940 -650 0 1 {name=l67 lab=cell0}
C {lab_pin.sym} -940 -680 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -520 0 0 {name=MU1 l=16u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -520 0 0 {name=l69 lab=IB}
C {lab_pin.sym} -940 -550 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} -940 -490 0 1 {name=l71 lab=cell1}
C {lab_pin.sym} -940 -520 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -360 0 0 {name=MU2 l=16u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -360 0 0 {name=l77 lab=IB}
C {lab_pin.sym} -940 -390 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} -940 -330 0 1 {name=l79 lab=cell2}
C {lab_pin.sym} -940 -360 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -200 0 0 {name=MU3 l=16u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -200 0 0 {name=l93 lab=IB}
C {lab_pin.sym} -940 -230 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} -940 -170 0 1 {name=l95 lab=cell3}
C {lab_pin.sym} -940 -200 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -40 0 0 {name=MU4 l=16u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -40 0 0 {name=l125 lab=IB}
C {lab_pin.sym} -940 -70 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -940 -10 0 1 {name=l127 lab=cell4}
C {lab_pin.sym} -940 -40 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 120 0 0 {name=MU5 l=16u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 120 0 0 {name=l189 lab=IB}
C {lab_pin.sym} -940 90 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} -940 150 0 1 {name=l191 lab=cell5}
C {lab_pin.sym} -940 120 0 1 {name=l192 lab=VDD}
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
C {lab_pin.sym} 660 -30 0 1 {name=l383 lab=FN}
C {lab_pin.sym} 660 -60 0 1 {name=l384 lab=halfa}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=MSPB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l385 lab=calm_low}
C {lab_pin.sym} 660 30 0 1 {name=l386 lab=halfb}
C {lab_pin.sym} 660 90 0 1 {name=l387 lab=FN}
C {lab_pin.sym} 660 60 0 1 {name=l388 lab=halfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 60 0 0 {name=MSNB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 60 0 0 {name=l389 lab=calm_high}
C {lab_pin.sym} 780 30 0 1 {name=l390 lab=halfb}
C {lab_pin.sym} 780 90 0 1 {name=l391 lab=FP}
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
T {falling share of the reference} -1000 500 0 0 0.3 0.3 {}
T {IBT is PTAT and the pair is in weak inversion, so IBT alone gave a step 1.73 times larger at ff_hot than at ss_cold.} -1000 520 0 0 0.2 0.2 {}
T {The loop below holds the Vgs of MNCA across RC (about 0.9 uA at tt) and MNCO sinks twice that from the diode.} -1000 538 0 0 0.2 0.2 {}
T {That current falls with temperature and from ss to ff, which brings the spread of the step down to about 1.2.} -1000 556 0 0 0.2 0.2 {}
T {MPCT feeds one unit into the loop so that it can never rest at zero current.} -1000 574 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 700 0 0 {name=MNCA l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 700 0 0 {name=l501 lab=cs}
C {lab_pin.sym} -940 670 0 1 {name=l502 lab=cfb}
C {lab_pin.sym} -940 730 0 1 {name=l503 lab=VSS}
C {lab_pin.sym} -940 700 0 1 {name=l504 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 700 0 0 {name=MNCO l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 700 0 0 {name=l505 lab=cs}
C {lab_pin.sym} -820 670 0 1 {name=l506 lab=IB}
C {lab_pin.sym} -820 730 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} -820 700 0 1 {name=l508 lab=VSS}
T {2 x MNCA} -800 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 640 0 0 {name=MPCB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 640 0 0 {name=l509 lab=cb}
C {lab_pin.sym} -580 610 0 1 {name=l510 lab=VDD}
C {lab_pin.sym} -580 670 0 1 {name=l511 lab=cb}
C {lab_pin.sym} -580 640 0 1 {name=l512 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 640 0 0 {name=MPCD l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 640 0 0 {name=l513 lab=cb}
C {lab_pin.sym} -460 610 0 1 {name=l514 lab=VDD}
C {lab_pin.sym} -460 670 0 1 {name=l515 lab=cfb}
C {lab_pin.sym} -460 640 0 1 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 760 0 0 {name=MNCF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 760 0 0 {name=l517 lab=cfb}
C {lab_pin.sym} -580 730 0 1 {name=l518 lab=cb}
C {lab_pin.sym} -580 790 0 1 {name=l519 lab=cs}
C {lab_pin.sym} -580 760 0 1 {name=l520 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 640 0 0 {name=MPCT l=16u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 640 0 0 {name=l521 lab=IB}
C {lab_pin.sym} -340 610 0 1 {name=l522 lab=VDD}
C {lab_pin.sym} -340 670 0 1 {name=l523 lab=cfb}
C {lab_pin.sym} -340 640 0 1 {name=l524 lab=VDD}
T {one unit} -320 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 700 0 0 {name=RC1 w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 1 {name=l525 lab=cs}
C {lab_pin.sym} -200 730 0 1 {name=l526 lab=rc1}
C {sg13g2_pr/rppd.sym} -120 700 0 0 {name=RC2 w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 670 0 1 {name=l527 lab=rc1}
C {lab_pin.sym} -120 730 0 1 {name=l528 lab=rc2}
C {sg13g2_pr/rppd.sym} -40 700 0 0 {name=RC3 w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 670 0 1 {name=l529 lab=rc2}
C {lab_pin.sym} -40 730 0 1 {name=l530 lab=rc3}
C {sg13g2_pr/rppd.sym} 40 700 0 0 {name=RC4 w=0.5e-6 l=220e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 670 0 1 {name=l531 lab=rc3}
C {lab_pin.sym} 40 730 0 1 {name=l532 lab=VSS}
T {RC: 4 x 220u rppd, about 450 kOhm, the same material as the bias resistors so that the corners cancel} -200 760 0 0 0.2 0.2 {}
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
