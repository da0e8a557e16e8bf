int1core output step for a full-scale charge
* Bench-only sources stand for the bias, the clock generator and int2. The
* first cycle is held in reset, and with +0.5 V in against the -1 DAC level
* x1 steps by a quarter of two units (0.25 V) in the phi2 of the second.

vdd vdd 0 {vdd}
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
vinp inp_s 0 0.85
vinn inn_s 0 0.35
rinp inp_s inp 1k
rinn inn_s inn 1k
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 {vdd/4}
iib ib 0 {ib1}
iibt ibt 0 {ibt}

* phases of a 781.25 ns period: top plates open 3 ns before the bottom plates
vp1 p1 0 pulse(0 {vdd} 1n 1n 1n 378n 781.25n)
vp1b p1b 0 pulse({vdd} 0 1n 1n 1n 378n 781.25n)
vp1d p1d 0 pulse(0 {vdd} 1n 1n 1n 381n 781.25n)
vp2 p2 0 pulse(0 {vdd} 392n 1n 1n 378n 781.25n)
vp2b p2b 0 pulse({vdd} 0 392n 1n 1n 378n 781.25n)
vp2d p2d 0 pulse(0 {vdd} 395n 1n 1n 375n 781.25n)
vrst rst 0 pwl(0 {vdd} 785n {vdd} 786n 0)
vt5 t5 0 {vdd}

xcore vdd 0 inp inn refp refn vcmi vcmo ib ibt p1 p1b p1d p2 p2b p2d 0 rst
+ 0 vdd 0 vdd 0 vdd 0 0 0 0 0 t5 vcmo vcmo outp outn int1core

* Bench-only start: CMC gets the DC path that the switched CMFB stands for,
* so the operating point charges the CMFB capacitors as they run. The path
* is 1 kOhm in the operating point and 1 GOhm in the transient: through
* 1 GOhm alone the operating point at ss_cold left both outputs at 1.04 V.
ecm cm 0 vol='(v(outp) + v(outn))/2 - v(vcmo) + v(xcore.vbc)'
bcm xcore.cmc cm i='(v(xcore.cmc) - v(cm)) * (time > 0 ? 1e-9 : 1e-3)'

.save v(outp) v(outn) v(p2)
.option rshunt=1e15
.tran 0.5n 1.56u 0 1n
.control
run
let x1 = v(outp) - v(outn)
meas tran before find x1 at=1170n
meas tran after find x1 at=1550n
let step_mv = (after - before) * 1e3
echo "step_mv = $&step_mv"
.endc
.end
