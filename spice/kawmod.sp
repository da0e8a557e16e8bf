* kawmod: second-order resonator delta-sigma modulator, top level
.include integ1.sp
.include integ2.sp
.include quantizer.sp

.subckt kawmod VDD VSS INP INN REFP REFN CLK RST1 RST2 CALM T5 T4 T3 T2 T1 T0
+ D2 D1 D0

* bias and phases
xbias VDD VSS IB1 IB2 IBC IBT VCMO VCMI bias
xclk VDD VSS CLK P1 P1D P2 P2D LAT P1B P1DB P2B clkgen

* loop
xint1 VDD VSS INP INN REFP REFN VCMI VCMO IB1 IBT P1 P1B P1D P2 P2B P2D CALM RST1
+ D0 D0B D1 D1B D2 D2B T0 T1 T2 T3 T4 T5 X2P X2N X1P X1N integ1
xint2 VDD VSS X1P X1N REFP REFN VCMI VCMO IB2 P1 P1B P1D P1DB P2 P2B P2D CALM RST2
+ D0 D0B D1 D1B D2 D2B X2P X2N integ2
xquant VDD VSS X2P X2N REFP REFN LAT IBC D0 D0B D1 D1B D2 D2B quantizer

* estimated wire loads
* REFP and REFN run over both DAC arrays to the ladder
cwrefp REFP VSS 200f
cwrefn REFN VSS 200f
.ends kawmod
