resonator g of integ1 from steps of x2
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* Zero input, the middle DAC bit toggling so that the DAC steps cancel in
* pairs, and x2 at +0.3 V for two cycles then -0.3 V for two. Each pair of
* cycles moves x1 by -2 g x2 on top of a common residue. The bits change
* 200 ns into phi1, long after P2D has fallen, where the DAC does not look
* at them.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 pwl(0 0.3 2.543u 0.3 2.544u -0.3)
vrst rst 0 pwl(0 {vdd} 790n {vdd} 791n 0)
vd1 d1 0 pwl(0 {vdd} 1.761u {vdd} 1.762u 0 2.543u 0 2.544u {vdd} 3.324u {vdd} 3.325u 0)
* trim at mid code
xrig vdd vin x2 vdd d1 0 rst 0 0 0 0 0 0 vdd x1p x1n p1 p2 p2d integ1_rig

.include integ1_rig_start.sp

* Hint on int1's VBC, which lies between 0.26 and 0.33 V at the three corners.
* At ss_cold the operating point comes from ngspice's transient fallback, and
* without the hint it once left this node near -0.9 V, so x1 was still
* drifting when it was read.
.nodeset v(xrig.xint1.xcore.vbc)=0.3

.save v(x1p) v(x1n)
* Off switches leave the sampling plates without a DC path in the operating point.
.option rshunt=1e15
.tran 1n 4.2u 0 2n
.control
run
let x1 = v(x1p) - v(x1n)
* x1 is held in phi1, read a quarter period into cycles 1, 3 and 5
meas tran xa find x1 at=0.977u
meas tran xb find x1 at=2.539u
meas tran xc find x1 at=4.102u
let g = ((xc - xb) - (xb - xa)) / (4 * 0.3)
let g_ppm = g * 1e6
print g_ppm
.endc
.end
