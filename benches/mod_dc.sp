kawmod DC conversion on transistors
.include ../spice/kawmod.sp
.param vin=0

* supply, reference and input sources
vdd vdd 0 {vdd}
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
vinp inp_s 0 {0.6 + vin/2}
vinn inn_s 0 {0.6 - vin/2}
rinp inp_s inp 1k
rinn inn_s inn 1k

* 1.28 MHz clock, 1 ns edges from 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 389.625n 781.25n)
rclk clk_s clk 50

* resets for the first cycle, normal mode, trim at mid code
vrst rst 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vcalm calm 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 inp inn refp refn clk rst rst calm t5 t4 t3 t2 t1 t0 d2 d1 d0 kawmod

* Bench-only start: CMC of each integrator gets the DC path that the
* switched CMFB stands for, out_cm - (VCMO - VBC) through 1 GOhm, so the
* operating point starts the CMFB capacitors with their working charge.
* 1 GOhm outweighs the leakage of the CMFB switches yet moves CMC by
* microvolts within the run.
ecm1 cm1 0 vol='(v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcmo) + v(xdut.xint1.xcore.vbc)'
rcm1 cm1 xdut.xint1.xcore.cmc 1e9
ecm2 cm2 0 vol='(v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vcmo) + v(xdut.xint2.vbc)'
rcm2 cm2 xdut.xint2.cmc 1e9

.save v(d0) v(d1) v(d2) i(vdd)
* Off switches leave the sampling plates without a DC path in the operating point.
* Without a 2 ns step limit ngspice stops on a too-small timestep at REFP on
* a clock edge, with either solver and with reltol 1e-3 or 1e-4.
.option rshunt=1e15
.tran 10n 112.5u 0 2n

.control
run

* a run that stopped early leaves no record, so the post fails
let tend = time[length(time) - 1]
if tend < 112.4u
  echo "mod_dc: the run stopped at $&tend s"
  quit
end
meas tran supply avg i(vdd) from=12.5u to=112.5u
let idd_ua = -supply*1e6
print idd_ua
linearize v(d0) v(d1) v(d2)
wrdata mod_dc_codes.txt v(d0) v(d1) v(d2)
.endc
.end
