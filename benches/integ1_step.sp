integ1 settling of a full-scale step
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* +0.5 V input against the -1 DAC level. The first cycle is held in reset,
* and x1 steps by a quarter of 2 units (0.25 V) in the phi2 of the second.
vdd vdd 0 {vdd}
vvin vin 0 0.5
vx2 x2 0 0
vrst rst 0 pwl(0 {vdd} 790n {vdd} 791n 0)

* The clock stops low after two periods, so the phi2 of the step lasts to
* the end of the run, four times its normal length, and x1 there is the
* settled reference. Up to the CLK rise that would end the normal phi2 the
* run is the normal one, so kawmod.settle reads the normal phi2 off the same
* record.
* trim at mid code
xrig vdd vin x2 0 0 0 rst 0 0 0 0 0 0 vdd x1p x1n p1 p2 p2d integ1_rig pulses=2

.include integ1_rig_start.sp

* The drawn core is extracted flat, so OTA1's tail is the net xota_tail.
.save v(vdd) v(xrig.vcmo) v(x1p) v(x1n) v(p2) v(p2d) v(xrig.xint1.xcore.xota_tail)
* Off switches leave the sampling plates without a DC path in the operating point.
.option rshunt=1e15
.tran 0.2n 2.75u 0 0.2n
.control
run
let x1 = v(x1p) - v(x1n)
wrdata integ1_step.txt x1 v(p2d) v(p2)

* tail headroom of OTA1 through the reset and the step
let tail_vds = v(vdd) - v(xrig.xint1.xcore.xota_tail)
let tail_vds_mv = vecmin(tail_vds) * 1e3
echo "tail_vds_mv = $&tail_vds_mv"
.endc
.end
