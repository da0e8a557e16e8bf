v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {calibration mode} -20 -780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l1001 lab=CALM}
C {lab_pin.sym} 20 -730 0 1 {name=l1002 lab=VDD}
C {lab_pin.sym} 20 -670 0 1 {name=l1003 lab=CALMB}
C {lab_pin.sym} 20 -700 0 1 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l1005 lab=CALM}
C {lab_pin.sym} 220 -730 0 1 {name=l1006 lab=CALMB}
C {lab_pin.sym} 220 -670 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l1008 lab=VSS}
T {sample: P1D and not CALM} -20 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l1009 lab=P1D}
C {lab_pin.sym} 20 -530 0 1 {name=l1010 lab=VDD}
C {lab_pin.sym} 20 -470 0 1 {name=l1011 lab=SAMPLEN}
C {lab_pin.sym} 20 -500 0 1 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l1013 lab=CALMB}
C {lab_pin.sym} 220 -530 0 1 {name=l1014 lab=VDD}
C {lab_pin.sym} 220 -470 0 1 {name=l1015 lab=SAMPLEN}
C {lab_pin.sym} 220 -500 0 1 {name=l1016 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=MN2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l1017 lab=P1D}
C {lab_pin.sym} 420 -530 0 1 {name=l1018 lab=SAMPLEN}
C {lab_pin.sym} 420 -470 0 1 {name=l1019 lab=n1}
C {lab_pin.sym} 420 -500 0 1 {name=l1020 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MN2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l1021 lab=CALMB}
C {lab_pin.sym} 620 -530 0 1 {name=l1022 lab=n1}
C {lab_pin.sym} 620 -470 0 1 {name=l1023 lab=VSS}
C {lab_pin.sym} 620 -500 0 1 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -500 0 0 {name=l1025 lab=SAMPLEN}
C {lab_pin.sym} 820 -530 0 1 {name=l1026 lab=VDD}
C {lab_pin.sym} 820 -470 0 1 {name=l1027 lab=SAMPLE}
C {lab_pin.sym} 820 -500 0 1 {name=l1028 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l1029 lab=SAMPLEN}
C {lab_pin.sym} 1020 -530 0 1 {name=l1030 lab=SAMPLE}
C {lab_pin.sym} 1020 -470 0 1 {name=l1031 lab=VSS}
C {lab_pin.sym} 1020 -500 0 1 {name=l1032 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l1033 lab=SAMPLE}
C {lab_pin.sym} 1220 -530 0 1 {name=l1034 lab=VDD}
C {lab_pin.sym} 1220 -470 0 1 {name=l1035 lab=SAMPLEB}
C {lab_pin.sym} 1220 -500 0 1 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -500 0 0 {name=l1037 lab=SAMPLE}
C {lab_pin.sym} 1420 -530 0 1 {name=l1038 lab=SAMPLEB}
C {lab_pin.sym} 1420 -470 0 1 {name=l1039 lab=VSS}
C {lab_pin.sym} 1420 -500 0 1 {name=l1040 lab=VSS}
T {SAMPLE and SAMPLEB carry the eight input switches of the units, about 0.25 pF each} 1600 -500 0 0 0.2 0.2 {}
T {reference: P2D and not CALM, gated by each unit with its bit} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP5A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1041 lab=P2D}
C {lab_pin.sym} 20 -330 0 1 {name=l1042 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l1043 lab=REFN}
C {lab_pin.sym} 20 -300 0 1 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP5B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1045 lab=CALMB}
C {lab_pin.sym} 220 -330 0 1 {name=l1046 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l1047 lab=REFN}
C {lab_pin.sym} 220 -300 0 1 {name=l1048 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN5A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l1049 lab=P2D}
C {lab_pin.sym} 420 -330 0 1 {name=l1050 lab=REFN}
C {lab_pin.sym} 420 -270 0 1 {name=l1051 lab=n2}
C {lab_pin.sym} 420 -300 0 1 {name=l1052 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN5B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l1053 lab=CALMB}
C {lab_pin.sym} 620 -330 0 1 {name=l1054 lab=n2}
C {lab_pin.sym} 620 -270 0 1 {name=l1055 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l1056 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l1057 lab=REFN}
C {lab_pin.sym} 820 -330 0 1 {name=l1058 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l1059 lab=REF}
C {lab_pin.sym} 820 -300 0 1 {name=l1060 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l1061 lab=REFN}
C {lab_pin.sym} 1020 -330 0 1 {name=l1062 lab=REF}
C {lab_pin.sym} 1020 -270 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l1064 lab=VSS}
T {park: CALM in either phase} -20 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP7A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1065 lab=P1D}
C {lab_pin.sym} 20 -130 0 1 {name=l1066 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l1067 lab=n3}
C {lab_pin.sym} 20 -100 0 1 {name=l1068 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP7B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l1069 lab=P2D}
C {lab_pin.sym} 220 -130 0 1 {name=l1070 lab=n3}
C {lab_pin.sym} 220 -70 0 1 {name=l1071 lab=IDLE}
C {lab_pin.sym} 220 -100 0 1 {name=l1072 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN7A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l1073 lab=P1D}
C {lab_pin.sym} 420 -130 0 1 {name=l1074 lab=IDLE}
C {lab_pin.sym} 420 -70 0 1 {name=l1075 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l1076 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN7B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l1077 lab=P2D}
C {lab_pin.sym} 620 -130 0 1 {name=l1078 lab=IDLE}
C {lab_pin.sym} 620 -70 0 1 {name=l1079 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l1080 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP8A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1081 lab=IDLE}
C {lab_pin.sym} 20 70 0 1 {name=l1082 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l1083 lab=n4}
C {lab_pin.sym} 20 100 0 1 {name=l1084 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MP8B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1085 lab=CALMB}
C {lab_pin.sym} 220 70 0 1 {name=l1086 lab=n4}
C {lab_pin.sym} 220 130 0 1 {name=l1087 lab=PARK}
C {lab_pin.sym} 220 100 0 1 {name=l1088 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN8A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l1089 lab=IDLE}
C {lab_pin.sym} 420 70 0 1 {name=l1090 lab=PARK}
C {lab_pin.sym} 420 130 0 1 {name=l1091 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l1092 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN8B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l1093 lab=CALMB}
C {lab_pin.sym} 620 70 0 1 {name=l1094 lab=PARK}
C {lab_pin.sym} 620 130 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l1096 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l1097 lab=PARK}
C {lab_pin.sym} 820 70 0 1 {name=l1098 lab=VDD}
C {lab_pin.sym} 820 130 0 1 {name=l1099 lab=PARKB}
C {lab_pin.sym} 820 100 0 1 {name=l1100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l1101 lab=PARK}
C {lab_pin.sym} 1020 70 0 1 {name=l1102 lab=PARKB}
C {lab_pin.sym} 1020 130 0 1 {name=l1103 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l1104 lab=VSS}
T {stacked PMOS 8u: PARK carries the eight park switches of the units} 1200 100 0 0 0.2 0.2 {}
T {reset switches} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1105 lab=RST}
C {lab_pin.sym} 20 270 0 1 {name=l1106 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l1107 lab=RSTB}
C {lab_pin.sym} 20 300 0 1 {name=l1108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l1109 lab=RST}
C {lab_pin.sym} 220 270 0 1 {name=l1110 lab=RSTB}
C {lab_pin.sym} 220 330 0 1 {name=l1111 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l1112 lab=VSS}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=P1D}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=P2D}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=CALM}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=RST}
C {opin.sym} -600 -680 0 0 {name=p7 lab=SAMPLE}
C {opin.sym} -600 -660 0 0 {name=p8 lab=SAMPLEB}
C {opin.sym} -600 -640 0 0 {name=p9 lab=REF}
C {opin.sym} -600 -620 0 0 {name=p10 lab=PARK}
C {opin.sym} -600 -600 0 0 {name=p11 lab=PARKB}
C {opin.sym} -600 -580 0 0 {name=p12 lab=RSTB}
