* integ1_rig: first integrator with its bias, phases and int2 as its load
* Shared by the integ1 benches. The caller drives the differential input
* VIN, the DAC bits, the x2 level, RST1, CALM and the trim code; int2 is held
* in reset so that it loads x1 exactly as in the loop but stays at zero.
* pulses > 0 stops CLK low after that many clock periods, which holds the
* last phi2 to the end of the run (0 runs the clock throughout).

.subckt integ1_rig VDD VIN X2 D0 D1 D2 RST1 CALM T0 T1 T2 T3 T4 T5 X1P X1N P1 P2 P2D incm=0.6 pulses=0
* reference and input through their source resistances
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
einp inp_s 0 vol='incm + v(VIN)/2'
einn inn_s 0 vol='incm - v(VIN)/2'
rinp inp_s inp 1k
rinn inn_s inn 1k

* x2 driven around VCMO as int2 would
ex2p x2p 0 vol='v(vcmo) + v(X2)/2'
ex2n x2n 0 vol='v(vcmo) - v(X2)/2'

* 1.28 MHz clock, 1 ns edges from 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 389.625n 781.25n {pulses})
rclk clk_s clk 50

xbias VDD 0 ib1 ib2 ibc ibt vcmo vcmi bias
xclk VDD 0 clk P1 p1d P2 P2D lat p1b p1db p2b clkgen
xint1 VDD 0 inp inn refp refn vcmi vcmo ib1 ibt P1 p1b p1d P2 p2b P2D CALM RST1
+ D0 d0b D1 d1b D2 d2b T0 T1 T2 T3 T4 T5 x2p x2n X1P X1N integ1
xint2 VDD 0 X1P X1N refp refn vcmi vcmo ib2 P1 p1b p1d p1db P2 p2b P2D CALM VDD
+ 0 VDD 0 VDD 0 VDD x2load_p x2load_n integ2

* complements of the DAC bits, as the comparators' QB outputs give them
ed0b d0b 0 VDD D0 1
ed1b d1b 0 VDD D1 1
ed2b d2b 0 VDD D2 1
.ends integ1_rig
