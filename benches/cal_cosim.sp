cal_cosim: calibration logic in Icarus on int1, int2 and the middle comparator
* kawmod.cosim puts the models, the cells, integ1, the operating-point hints
* ahead of these lines, and compiles kawmod_cal.vvp.
.include ../spice/integ2.sp

vdd vdd 0 {vdd}

* reference and shorted input through their source resistances
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
vin in_s 0 0.6
rinp in_s inp 1k
rinn in_s inn 1k

* 1.28 MHz clock, 1 ns edges from 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 389.625n 781.25n)
rclk clk_s clk 50

* Time points every nanosecond for 20 ns after each edge of CLK, where the
* clock generator's phases and the comparator switch: sources that drive
* nothing but place breakpoints. Without them the first steps after a rise
* of CLK can stop the run on a too-small time step with no node named
* (design failure log).
vbp0 bp0 0 pulse(0 1 1n 1n 1n 389.625n 781.25n)
rbp0 bp0 0 1meg
vbp1 bp1 0 pulse(0 1 3n 1n 1n 389.625n 781.25n)
rbp1 bp1 0 1meg
vbp2 bp2 0 pulse(0 1 5n 1n 1n 389.625n 781.25n)
rbp2 bp2 0 1meg
vbp3 bp3 0 pulse(0 1 7n 1n 1n 389.625n 781.25n)
rbp3 bp3 0 1meg
vbp4 bp4 0 pulse(0 1 9n 1n 1n 389.625n 781.25n)
rbp4 bp4 0 1meg
vbp5 bp5 0 pulse(0 1 11n 1n 1n 389.625n 781.25n)
rbp5 bp5 0 1meg
vbp6 bp6 0 pulse(0 1 13n 1n 1n 389.625n 781.25n)
rbp6 bp6 0 1meg
vbp7 bp7 0 pulse(0 1 15n 1n 1n 389.625n 781.25n)
rbp7 bp7 0 1meg
vbp8 bp8 0 pulse(0 1 17n 1n 1n 389.625n 781.25n)
rbp8 bp8 0 1meg
vbp9 bp9 0 pulse(0 1 19n 1n 1n 389.625n 781.25n)
rbp9 bp9 0 1meg

* bias, phases and both integrators
* The DAC bits are held at one pattern, which CALM keeps from both DACs.
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
xclk vdd 0 clk p1 p1d p2 p2d lat p1b p1db p2b clkgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 ibt p1 p1b p1d p2 p2b p2d calm rst1
+ vdd 0 vdd 0 0 vdd t0 t1 t2 t3 t4 t5 x2p x2n x1p x1n integ1
xint2 vdd 0 x1p x1n refp refn vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d calm rst2
+ vdd 0 vdd 0 0 vdd x2p x2n integ2

* middle comparator on the ladder's centre tap, as in the quantizer
xr1 refn tap1 0 rppd w=0.5u l=38u m=1 b=0
xr2 tap1 tap2 0 rppd w=0.5u l=38u m=1 b=0
xr3 tap2 tap3 0 rppd w=0.5u l=38u m=1 b=0
xr4 tap3 tap4 0 rppd w=0.5u l=38u m=1 b=0
xr5 tap4 tap5 0 rppd w=0.5u l=38u m=1 b=0
xr6 tap5 tap6 0 rppd w=0.5u l=38u m=1 b=0
xr7 tap6 tap7 0 rppd w=0.5u l=38u m=1 b=0
xr8 tap7 tap8 0 rppd w=0.5u l=38u m=1 b=0
xr9 tap8 tap9 0 rppd w=0.5u l=38u m=1 b=0
xr10 tap9 tap10 0 rppd w=0.5u l=38u m=1 b=0
xr11 tap10 tap11 0 rppd w=0.5u l=38u m=1 b=0
xr12 tap11 refp 0 rppd w=0.5u l=38u m=1 b=0
xmid vdd 0 x2p x2n tap6 tap6 lat cmp cmpb ibc comparator

* estimated wire loads of the top level and the quantizer
cwrefp refp 0 200f
cwrefn refn 0 200f
cwx2p x2p 0 15f
cwx2n x2n 0 15f

* calibration logic
* rst_n rises 200 ns into the first clock high, so the first edge that the
* logic counts is the clock's second rise.
vrstn rstn 0 pwl(0 0 200n 0 201n {vdd})
alogic_in [clk rstn cmp] [clk_d rstn_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
acal [clk_d rstn_d cmp_d] [t5_d t4_d t3_d t2_d t1_d t0_d calm_d rst1_d rst2_d done_d] kawmod_cal
.model kawmod_cal d_cosim simulation="ivlng" sim_args=["kawmod_cal.vvp"]
alogic_out [t5_d t4_d t3_d t2_d t1_d t0_d calm_d rst1_d rst2_d] [t5 t4 t3 t2 t1 t0 calm rst1 rst2] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.save v(vdd) v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(rst1) v(rst2) v(calm) v(cmp)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* Off switches leave the sampling plates without a DC path in the operating point.
* kawmod.cosim sets reltol and the step limit of the .tran line.
.option rshunt=1e15
* The run ends 200 ns after the second decide cycle, at the logic's 164th
* clock edge, so that the trim is read with its second decision.
.tran 10n 128.325u 0 2n
.control
* XSPICE lowers trtol from 7 to 1 when a circuit holds code models, which
* multiplies the time points; this keeps mod_dc's truncation control.
set xtrtol=7
run

* a run that stopped early leaves no record, so the post fails
let tend = time[length(time) - 1]
echo "cal_cosim_end = $&tend"
let vh = 0.5 * v(vdd)[0]
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let code = (v(t0) gt vh) + 2 * (v(t1) gt vh) + 4 * (v(t2) gt vh) + 8 * (v(t3) gt vh) + 16 * (v(t4) gt vh) + 32 * (v(t5) gt vh)
wrdata cal_cosim.txt x1 v(p1) v(rst1) code v(calm) v(t5) v(t4) x2 v(cmp) v(rst2)
rusage time
.endc
