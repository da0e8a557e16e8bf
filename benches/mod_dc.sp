kawmod DC conversion on transistors
.include ../spice/kawmod.sp
.param vin=0

* Power-up: the supply, the reference and the input rise together from zero
* in 200 ns, so the run starts with every node discharged, the CMFB
* capacitors included, and the first cycles are the chip's own start.
vdd vdd 0 pwl(0 0 200n {vdd})
vrefp refp_s 0 pwl(0 0 200n 0.85)
vrefn refn_s 0 pwl(0 0 200n 0.35)
rrefp refp_s refp 100
rrefn refn_s refn 100
vinp inp_s 0 pwl(0 0 200n {0.6 + vin/2})
vinn inn_s 0 pwl(0 0 200n {0.6 - vin/2})
rinp inp_s inp 1k
rinn inn_s inn 1k

* 1.28 MHz clock, 1 ns edges from 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 389.625n 781.25n)
rclk clk_s clk 50

* resets for the first cycle, normal mode, trim at mid code
vrst rst 0 pwl(0 0 200n {vdd} 700n {vdd} 701n 0)
vcalm calm 0 0
vt5 t5 0 pwl(0 0 200n {vdd})
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 inp inn refp refn clk rst rst calm t5 t4 t3 t2 t1 t0 d2 d1 d0 kawmod

.save v(d0) v(d1) v(d2) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo)
* Off switches leave the sampling plates without a DC path in the operating
* point; 1 TOhm moves a unit's charge by under a microvolt a cycle.
.option rshunt=1e12
* A long step into a rise of P2 can stop a run with no step limit on a
* too-small time step (cost page, where the fast settings stop), because the
* kit's OSDI models retry a step from the failed iterate. kawmod.moddc runs
* this deck with reltol 1e-3, vntol 1e-5 and no limit; where these settings
* stop, a copy with a 2 ns limit, and where that stops too, one with the
* project's strict pair, reltol 1e-4 and vntol 1e-6, and the limit.
.option reltol=1e-3 vntol=1e-5
.tran 10n 112.5u
.control
run

let tend = time[length(time) - 1]
* a run that stopped early leaves no record, so the post fails
if tend < 112.4u
  echo "mod_dc: the run stopped at $&tend s"
  quit
end
meas tran supply avg i(vdd) from=12.5u to=112.5u
let idd_ua = -supply*1e6
print idd_ua

* common modes of both integrators against VCMO, for the post
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcmo)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcmo)
wrdata mod_dc_cm.txt cm1 cm2
linearize v(d0) v(d1) v(d2)
wrdata mod_dc_codes.txt v(d0) v(d1) v(d2)
.endc
.end
