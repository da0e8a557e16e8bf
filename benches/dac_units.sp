int1 DAC unit weights from the drift of x1 under fixed unit patterns
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* kawmod.dacunits writes RST1, the DAC bits D0 to D2, reltol and the .tran
* line ahead of this deck. Each segment holds one pattern of the units at
* zero input, and the drift of x1 over whole pairs of cycles gives its
* offset.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0

* normal mode after the start
vcalm calm_s 0 pwl(0 {vdd} 700n {vdd} 701n 0)
rcalm calm_s calm 100

* trim at mid code 32
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

xrig vdd vin x2 d0 d1 d2 rst calm t0 t1 t2 t3 t4 t5 x1p x1n p1 p2 p2d integ1_rig

.include integ1_rig_start.sp

.save v(vdd) v(x1p) v(x1n) v(p1) v(rst) v(calm) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* Off switches leave the sampling plates without a DC path in the operating
* point.
.option rshunt=1e15
.control
run
let vh = 0.5 * v(vdd)[0]
let x1 = v(x1p) - v(x1n)
let code = (v(t0) gt vh) + 2 * (v(t1) gt vh) + 4 * (v(t2) gt vh) + 8 * (v(t3) gt vh) + 16 * (v(t4) gt vh) + 32 * (v(t5) gt vh)
wrdata dac_units.txt x1 v(p1) v(rst) code v(calm)
rusage time tranpoints accept rejected totiter
.endc
.end
