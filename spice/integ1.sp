* integ1: first integrator with resonator feedback
.include int1core.sp

.subckt integ1 VDD VSS INP INN REFP REFN VCMI VCMO IB IBT P1 P1B P1D P2 P2B P2D CALM RST
+ D0 D0B D1 D1B D2 D2B T0 T1 T2 T3 T4 T5 X2P X2N OUTP OUTN
xcore VDD VSS INP INN REFP REFN VCMI VCMO IB IBT P1 P1B P1D P2 P2B P2D CALM RST
+ D0 D0B D1 D1B D2 D2B T0 T1 T2 T3 T4 T5 X2P X2N OUTP OUTN int1core
.ends integ1
