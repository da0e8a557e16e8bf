OTA1 offset that the calibration sees, integ1 in calibration mode at the mid code
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* With CALM high the bottom plates of Cs1 are parked and Cg is off, so every
* phi2 moves Cs1 times the offset onto Ci1. One reset cycle and four reads of
* x1 at mid phi1, as the calibration's own reset and integrating cycles.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0
vcalm calm_s 0 {vdd}
rcalm calm_s calm 100
vrst rst 0 pwl(0 {vdd} 790n {vdd} 791n 0)

* trim code 32 through 100 Ohm
vlow low_s 0 0
vhigh high_s 0 {vdd}
rt0 low_s t0 100
rt1 low_s t1 100
rt2 low_s t2 100
rt3 low_s t3 100
rt4 low_s t4 100
rt5 high_s t5 100

xrig vdd vin x2 0 0 0 rst calm t0 t1 t2 t3 t4 t5 x1p x1n p1 p2 p2d integ1_rig incm={input_cm}

.include integ1_rig_start.sp

.save v(vdd) v(x1p) v(x1n) v(p1) v(rst) v(calm) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* Off switches leave the sampling plates without a DC path in the operating point.
* The offset is read from settled levels, and reltol = 1e-3 moved it by
* 0.01 mV against 1e-4 at a third of the time.
.option rshunt=1e15 reltol=1e-3
.tran 1n 3.6u 0 20n
.control
run
let vh = 0.5 * v(vdd)[0]
let x1 = v(x1p) - v(x1n)
let code = (v(t0) gt vh) + 2 * (v(t1) gt vh) + 4 * (v(t2) gt vh) + 8 * (v(t3) gt vh) + 16 * (v(t4) gt vh) + 32 * (v(t5) gt vh)
wrdata offset_before.txt x1 v(p1) v(rst) code v(calm)
rusage time
.endc
.end
