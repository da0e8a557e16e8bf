OTA1 offset after calibration, integ1 in normal mode with the searched codes
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* kawmod.offsetcal writes RST1, CALM, the trim pins and the .tran line ahead
* of this deck: each searched code in turn, applied while RST1 holds the
* integrator, then four reads of x1. Zero input and the DAC pattern that the
* rotation gives a zero input, the product's normal mode: the code alternates
* between one unit high and two, the pointer moves three units a pair of
* cycles, so unit 1 is high in one cycle and units 2 and 3 in the next. Every
* unit is then high once and low once in each pair of cycles, the DAC steps
* cancel with any unit mismatch, and x1 drifts by Cs1/Ci1 times the offset
* left. With the units fixed (unit 1 high, unit 3 low, unit 2 toggling) the
* drawn core's units 1 and 3 differ enough to move the reading by 0.15 mV
* (failure log). The selects change 200 ns into phi1, long after P2D has
* fallen.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0
vd1 d1 0 pulse(0 {vdd} 981.25n 1n 1n 780.25n 1562.5n)
vd1b d1b 0 pulse({vdd} 0 981.25n 1n 1n 780.25n 1562.5n)
rcalm calm_s calm 100
rt0 t0_s t0 100
rt1 t1_s t1 100
rt2 t2_s t2 100
rt3 t3_s t3 100
rt4 t4_s t4 100
rt5 t5_s t5 100

xrig vdd vin x2 d1b d1 d1 rst calm t0 t1 t2 t3 t4 t5 x1p x1n p1 p2 p2d integ1_rig incm={input_cm}

.include integ1_rig_start.sp

.save v(vdd) v(x1p) v(x1n) v(p1) v(rst) v(calm) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* Off switches leave the sampling plates without a DC path in the operating
* point. kawmod.offsetcal sets reltol and the step limit.
.option rshunt=1e15
.control
run
let vh = 0.5 * v(vdd)[0]
let x1 = v(x1p) - v(x1n)
let code = (v(t0) gt vh) + 2 * (v(t1) gt vh) + 4 * (v(t2) gt vh) + 8 * (v(t3) gt vh) + 16 * (v(t4) gt vh) + 32 * (v(t5) gt vh)
wrdata offset_residual.txt x1 v(p1) v(rst) code v(calm)
rusage time
.endc
.end
