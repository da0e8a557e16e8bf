* swing: differential output range of OTA1 in int1core and OTA2 in integ2, for the model's clipping
.include ../spice/integ2.sp

vdd vdd 0 {vdd}

* bias, reference and input through their source resistances
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=2u ng=1
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
vinp inp_s 0 0.6
vinn inn_s 0 0.6
rinp inp_s inp 1k
rinn inn_s inn 1k

* phi2 held, DAC code +1/3, trim at mid code
vp2 p2 0 {vdd}
vp2d p2d 0 {vdd}
ep2b p2b 0 vdd p2 1
vp1b p1b 0 {vdd}
vp1db p1db 0 {vdd}
vdhigh dhigh 0 {vdd}
vt5 t5 0 {vdd}

* x2 held at VCMO for Cg
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 ibt 0 p1b 0 p2 p2b p2d 0 0
+ dhigh 0 dhigh 0 0 vdd 0 0 0 0 0 t5 vcmo vcmo x1p x1n int1core
xint2 vdd 0 x1p x1n refp refn vcmi vcmo ib2 0 p1b 0 p1db p2 p2b p2d 0 0
+ dhigh 0 dhigh 0 0 vdd x2p x2n integ2

* DC closure of each loop, bench only
* The virtual grounds sit at VCMI and their difference is -x + vdrive, so
* each output follows vdrive while its OTA keeps gain. The sources are ideal
* and have no inductor, because the sweep is DC only.
vdrive drive 0 dc 0
bvg1p xint1.vgp 0 v = v(vcmi) - (v(x1p) - v(x1n) - v(drive)) / 2
bvg1n xint1.vgn 0 v = v(vcmi) + (v(x1p) - v(x1n) - v(drive)) / 2
bvg2p xint2.vgp 0 v = v(vcmi) - (v(x2p) - v(x2n) - v(drive)) / 2
bvg2n xint2.vgn 0 v = v(vcmi) + (v(x2p) - v(x2n) - v(drive)) / 2

* CMC where the Castello-Gray CMFB settles, VBC below the output common mode by VCMO
bcmc1 xint1.cmc 0 v = (v(x1p) + v(x1n)) / 2 - v(vcmo) + v(xint1.vbc)
bcmc2 xint2.cmc 0 v = (v(x2p) + v(x2n)) / 2 - v(vcmo) + v(xint2.vbc)

.control
op
let out1_cm_mv = ((v(x1p) + v(x1n)) / 2 - v(vcmo)) * 1e3
let out2_cm_mv = ((v(x2p) + v(x2n)) / 2 - v(vcmo)) * 1e3
echo "swing_out1_cm_mv = $&out1_cm_mv"
echo "swing_out2_cm_mv = $&out2_cm_mv"
if abs(out1_cm_mv) > 50 | abs(out2_cm_mv) > 50
  echo "swing: output common mode off VCMO at zero output, no figures"
  quit 1
end

* both directions from zero
dc vdrive 0 1 4m
let x1 = v(x1p) - v(x1n)
let vg1 = v(xint1.vgp) - v(xint1.vgn)
let x2 = v(x2p) - v(x2n)
let vg2 = v(xint2.vgp) - v(xint2.vgn)
wrdata swing_rise.txt x1 vg1 x2 vg2
dc vdrive 0 -1 -4m
let x1 = v(x1p) - v(x1n)
let vg1 = v(xint1.vgp) - v(xint1.vgn)
let x2 = v(x2p) - v(x2n)
let vg2 = v(xint2.vgp) - v(xint2.vgn)
wrdata swing_fall.txt x1 vg1 x2 vg2
.endc
.end
