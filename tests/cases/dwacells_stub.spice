* stub cells for the dwacells tests
.subckt stub_inv Y A VDD VSS
m1 Y A VSS VSS nmos
m2 Y A VDD VDD pmos
.ends
.subckt stub_nand2 Y A B VDD VSS w=1
m1 Y A n1 VSS nmos
m2 n1 B VSS VSS nmos
m3 Y A VDD VDD pmos
m4 Y B VDD VDD pmos
.ends
.subckt stub_dff Q Q_N CLK D VDD VSS
x1 Q Q_N CLK D VDD VSS stub_latches
.ends
