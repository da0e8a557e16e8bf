OTA1 offset after calibration, integ1 in normal mode with the searched code
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* The offset bench's search gives the code as .param b0 to b5 ahead of this
* deck. Zero input and the DAC pattern of a zero input (unit 1 high, unit 3
* low, unit 2 toggling every cycle), so that the DAC steps cancel in pairs
* of cycles and x1 drifts by Cs1/Ci1 times the offset left, DAC unit
* mismatch included. The middle bit changes 200 ns into phi1, long after
* P2D has fallen.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0
vrst rst 0 pwl(0 {vdd} 790n {vdd} 791n 0)
vd1 d1 0 pulse(0 {vdd} 981.25n 1n 1n 780.25n 1562.5n)

* The operating point is the calibration run's (CALM high, mid code), where
* the offset bench before trim starts too; CALM falls and the searched code
* goes on while RST1 still holds the integrator.
vcalm calm_s 0 pwl(0 {vdd} 700n {vdd} 701n 0)
rcalm calm_s calm 100

* trim code pins through 100 Ohm
vt0 t0_s 0 pwl(0 0 700n 0 701n {b0 * vdd})
vt1 t1_s 0 pwl(0 0 700n 0 701n {b1 * vdd})
vt2 t2_s 0 pwl(0 0 700n 0 701n {b2 * vdd})
vt3 t3_s 0 pwl(0 0 700n 0 701n {b3 * vdd})
vt4 t4_s 0 pwl(0 0 700n 0 701n {b4 * vdd})
vt5 t5_s 0 pwl(0 {vdd} 700n {vdd} 701n {b5 * vdd})
rt0 t0_s t0 100
rt1 t1_s t1 100
rt2 t2_s t2 100
rt3 t3_s t3 100
rt4 t4_s t4 100
rt5 t5_s t5 100

xrig vdd vin x2 vdd d1 0 rst calm t0 t1 t2 t3 t4 t5 x1p x1n p1 p2 p2d integ1_rig

.include integ1_rig_start.sp

.save v(x1p) v(x1n) v(p1) v(rst)
* Off switches leave the sampling plates without a DC path in the operating
* point. The project's reltol of 1e-4 and the DC run's 2 ns step limit:
* with 1e-3, or with a 20 ns limit, one or two samples of 60 stopped on a
* too-small time step at a clock edge.
.option rshunt=1e15
.tran 1n 7.42u 0 2n
.control
run
let x1 = v(x1p) - v(x1n)
wrdata offset_residual.txt x1 v(p1) v(rst)
.endc
.end
