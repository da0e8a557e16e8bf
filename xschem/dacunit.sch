v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit gating: the shared REF, D and DB from the comparator} -20 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1113 lab=REF}
C {lab_pin.sym} 20 -330 0 1 {name=l1114 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l1115 lab=DPOSB}
C {lab_pin.sym} 20 -300 0 1 {name=l1116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1117 lab=D}
C {lab_pin.sym} 220 -330 0 1 {name=l1118 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l1119 lab=DPOSB}
C {lab_pin.sym} 220 -300 0 1 {name=l1120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MN1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l1121 lab=REF}
C {lab_pin.sym} 420 -330 0 1 {name=l1122 lab=DPOSB}
C {lab_pin.sym} 420 -270 0 1 {name=l1123 lab=n1}
C {lab_pin.sym} 420 -300 0 1 {name=l1124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l1125 lab=D}
C {lab_pin.sym} 620 -330 0 1 {name=l1126 lab=n1}
C {lab_pin.sym} 620 -270 0 1 {name=l1127 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l1128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l1129 lab=DPOSB}
C {lab_pin.sym} 820 -330 0 1 {name=l1130 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l1131 lab=DPOS}
C {lab_pin.sym} 820 -300 0 1 {name=l1132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l1133 lab=DPOSB}
C {lab_pin.sym} 1020 -330 0 1 {name=l1134 lab=DPOS}
C {lab_pin.sym} 1020 -270 0 1 {name=l1135 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l1136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1137 lab=REF}
C {lab_pin.sym} 20 -130 0 1 {name=l1138 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l1139 lab=DNEGB}
C {lab_pin.sym} 20 -100 0 1 {name=l1140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l1141 lab=DB}
C {lab_pin.sym} 220 -130 0 1 {name=l1142 lab=VDD}
C {lab_pin.sym} 220 -70 0 1 {name=l1143 lab=DNEGB}
C {lab_pin.sym} 220 -100 0 1 {name=l1144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l1145 lab=REF}
C {lab_pin.sym} 420 -130 0 1 {name=l1146 lab=DNEGB}
C {lab_pin.sym} 420 -70 0 1 {name=l1147 lab=n2}
C {lab_pin.sym} 420 -100 0 1 {name=l1148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l1149 lab=DB}
C {lab_pin.sym} 620 -130 0 1 {name=l1150 lab=n2}
C {lab_pin.sym} 620 -70 0 1 {name=l1151 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l1152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l1153 lab=DNEGB}
C {lab_pin.sym} 820 -130 0 1 {name=l1154 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l1155 lab=DNEG}
C {lab_pin.sym} 820 -100 0 1 {name=l1156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l1157 lab=DNEGB}
C {lab_pin.sym} 1020 -130 0 1 {name=l1158 lab=DNEG}
C {lab_pin.sym} 1020 -70 0 1 {name=l1159 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l1160 lab=VSS}
T {enable drivers 2u/1u: each carries two switch gates} 1200 -300 0 0 0.2 0.2 {}
T {switches, P side then N side} 0 80 0 0 0.3 0.3 {}
C {xschem/tgate.sym} 0 200 0 0 {name=x1}
C {lab_pin.sym} -60 200 0 0 {name=l1161 lab=INP}
C {lab_pin.sym} 60 200 0 1 {name=l1162 lab=BP}
C {lab_pin.sym} 0 150 0 0 {name=l1163 lab=SAMPLE}
C {lab_pin.sym} 30 150 0 1 {name=l1164 lab=SAMPLEB}
C {lab_pin.sym} -20 250 0 0 {name=l1165 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l1166 lab=VSS}
C {xschem/tgate.sym} 200 200 0 0 {name=x2}
C {lab_pin.sym} 140 200 0 0 {name=l1167 lab=REFP}
C {lab_pin.sym} 260 200 0 1 {name=l1168 lab=BP}
C {lab_pin.sym} 200 150 0 0 {name=l1169 lab=DPOS}
C {lab_pin.sym} 230 150 0 1 {name=l1170 lab=DPOSB}
C {lab_pin.sym} 180 250 0 0 {name=l1171 lab=VDD}
C {lab_pin.sym} 220 250 0 1 {name=l1172 lab=VSS}
C {xschem/tgate.sym} 400 200 0 0 {name=x3}
C {lab_pin.sym} 340 200 0 0 {name=l1173 lab=REFN}
C {lab_pin.sym} 460 200 0 1 {name=l1174 lab=BP}
C {lab_pin.sym} 400 150 0 0 {name=l1175 lab=DNEG}
C {lab_pin.sym} 430 150 0 1 {name=l1176 lab=DNEGB}
C {lab_pin.sym} 380 250 0 0 {name=l1177 lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l1178 lab=VSS}
C {xschem/tgate.sym} 600 200 0 0 {name=x4}
C {lab_pin.sym} 540 200 0 0 {name=l1179 lab=CM}
C {lab_pin.sym} 660 200 0 1 {name=l1180 lab=BP}
C {lab_pin.sym} 600 150 0 0 {name=l1181 lab=PARK}
C {lab_pin.sym} 630 150 0 1 {name=l1182 lab=PARKB}
C {lab_pin.sym} 580 250 0 0 {name=l1183 lab=VDD}
C {lab_pin.sym} 620 250 0 1 {name=l1184 lab=VSS}
C {xschem/tgate.sym} 0 400 0 0 {name=x5}
C {lab_pin.sym} -60 400 0 0 {name=l1185 lab=INN}
C {lab_pin.sym} 60 400 0 1 {name=l1186 lab=BN}
C {lab_pin.sym} 0 350 0 0 {name=l1187 lab=SAMPLE}
C {lab_pin.sym} 30 350 0 1 {name=l1188 lab=SAMPLEB}
C {lab_pin.sym} -20 450 0 0 {name=l1189 lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l1190 lab=VSS}
C {xschem/tgate.sym} 200 400 0 0 {name=x6}
C {lab_pin.sym} 140 400 0 0 {name=l1191 lab=REFN}
C {lab_pin.sym} 260 400 0 1 {name=l1192 lab=BN}
C {lab_pin.sym} 200 350 0 0 {name=l1193 lab=DPOS}
C {lab_pin.sym} 230 350 0 1 {name=l1194 lab=DPOSB}
C {lab_pin.sym} 180 450 0 0 {name=l1195 lab=VDD}
C {lab_pin.sym} 220 450 0 1 {name=l1196 lab=VSS}
C {xschem/tgate.sym} 400 400 0 0 {name=x7}
C {lab_pin.sym} 340 400 0 0 {name=l1197 lab=REFP}
C {lab_pin.sym} 460 400 0 1 {name=l1198 lab=BN}
C {lab_pin.sym} 400 350 0 0 {name=l1199 lab=DNEG}
C {lab_pin.sym} 430 350 0 1 {name=l1200 lab=DNEGB}
C {lab_pin.sym} 380 450 0 0 {name=l1201 lab=VDD}
C {lab_pin.sym} 420 450 0 1 {name=l1202 lab=VSS}
C {xschem/tgate.sym} 600 400 0 0 {name=x8}
C {lab_pin.sym} 540 400 0 0 {name=l1203 lab=CM}
C {lab_pin.sym} 660 400 0 1 {name=l1204 lab=BN}
C {lab_pin.sym} 600 350 0 0 {name=l1205 lab=PARK}
C {lab_pin.sym} 630 350 0 1 {name=l1206 lab=PARKB}
C {lab_pin.sym} 580 450 0 0 {name=l1207 lab=VDD}
C {lab_pin.sym} 620 450 0 1 {name=l1208 lab=VSS}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=D}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=DB}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=SAMPLEB}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=REF}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=PARK}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=PARKB}
C {iopin.sym} -600 -620 0 0 {name=p10 lab=INP}
C {iopin.sym} -600 -600 0 0 {name=p11 lab=INN}
C {iopin.sym} -600 -580 0 0 {name=p12 lab=REFP}
C {iopin.sym} -600 -560 0 0 {name=p13 lab=REFN}
C {iopin.sym} -600 -540 0 0 {name=p14 lab=CM}
C {iopin.sym} -600 -520 0 0 {name=p15 lab=BP}
C {iopin.sym} -600 -500 0 0 {name=p16 lab=BN}
