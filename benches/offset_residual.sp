OTA1 offset after calibration, integ1 in normal mode with the searched codes
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* kawmod.offsetcal writes RST1, CALM, the trim pins and the .tran line ahead
* of this deck: each searched code in turn, applied while RST1 holds the
* integrator, then four reads of x1. Zero input and the DAC pattern that
* kawmod's thermometer code gives it: the level alternates between one unit
* and two, so unit 1 stays high, unit 3 low and unit 2 toggles. x1 then
* drifts by Cs1/Ci1 times the offset left, units 1 and 3's difference
* included, as in conversion. The bits change 200 ns into phi1, long after
* P2D has fallen.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0
vd1 d1 0 pulse(0 {vdd} 981.25n 1n 1n 780.25n 1562.5n)
rcalm calm_s calm 100
rt0 t0_s t0 100
rt1 t1_s t1 100
rt2 t2_s t2 100
rt3 t3_s t3 100
rt4 t4_s t4 100
rt5 t5_s t5 100

xrig vdd vin x2 vdd d1 0 rst calm t0 t1 t2 t3 t4 t5 x1p x1n p1 p2 p2d integ1_rig incm={input_cm}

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
