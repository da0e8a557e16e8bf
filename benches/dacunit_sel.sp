* dacunit selection and settling on a 0.667 pF unit, with int1's shared decoder

vdd vdd 0 {vdd}
vvg vg 0 {vdd/4}
vcm cm 0 {vdd/2}

* inputs through 1 kOhm, references through 100 Ohm
vinp inps 0 0.475
vinn inns 0 0.725
rinp inps inp 1k
rinn inns inn 1k
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 100
rrefn refns refn 100

* phases from the clock generator, CLK through 50 Ohm, 781.25 ns period
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
rclk clks clk 50
xclk vdd 0 clk p1 p1d p2 p2d lat p1b p1db p2b clkgen
* The clock generator's operating point fails at ss_cold without hints; the
* levels are those of CLK low, where the clock source starts
* (.nodeset takes numbers only, and 1.1 V is a hint near every supply).
* The generator's outputs are its ports, so their hints go on the nets they
* drive here; ngspice drops a hint on xclk.p1 as a node that does not exist.
.nodeset v(xclk.clkb)=1.1 v(xclk.a1)=0 v(p1)=0 v(p1d)=0 v(xclk.f1)=0
+ v(xclk.a2)=1.1 v(p2)=1.1 v(p2d)=1.1 v(xclk.f2)=1.1
cp1 p1 0 0.5p
cp1d p1d 0 0.5p
cp2 p2 0 0.5p
cp2d p2d 0 0.5p

* D: 1, 0, 1, 0 and CALM: 0, 0, 1, 1
* D changes just after P1 falls, as the comparators do; CALM at the rise of CLK.
vd d 0 pwl(0 {vdd} 1272n {vdd} 1273n 0 2053n 0 2054n {vdd} 2834n {vdd} 2835n 0)
vcalm calm 0 pwl(0 0 1662.5n 0 1663.5n {vdd})
edb db 0 vdd d 1

* the decoder carries four units in int1, so three more load it
xdrive vdd 0 p1d p2d calm 0 sample sampleb ref park parkb rstb swdrive
xdut vdd 0 d db sample sampleb ref park parkb inp inn refp refn cm bp bn dacunit
cbp bp vg 0.667p
cbn bn vg 0.667p
xload1 vdd 0 d db sample sampleb ref park parkb inp inn refp refn cm bp1 bn1 dacunit
xload2 vdd 0 db d sample sampleb ref park parkb inp inn refp refn cm bp2 bn2 dacunit
xload3 vdd 0 0 vdd sample sampleb ref park parkb cm cm cm cm cm bp3 bn3 dacunit
cbp1 bp1 vg 0.667p
cbn1 bn1 vg 0.667p
cbp2 bp2 vg 0.667p
cbn2 bn2 vg 0.667p
cbp3 bp3 vg 6.4f
cbn3 bn3 vg 6.4f

.control
tran 0.1n 3225n

* phase ends: P1D then P2D, cycles 1 to 4
meas tran s1p find v(bp) at=485n
meas tran s1n find v(bn) at=485n
meas tran h1p find v(bp) at=879n
meas tran h1n find v(bn) at=879n
meas tran s2p find v(bp) at=1266n
meas tran s2n find v(bn) at=1266n
meas tran h2p find v(bp) at=1660n
meas tran h2n find v(bn) at=1660n
meas tran s3p find v(bp) at=2048n
meas tran s3n find v(bn) at=2048n
meas tran h3p find v(bp) at=2441n
meas tran h3n find v(bn) at=2441n
meas tran s4p find v(bp) at=2829n
meas tran s4n find v(bn) at=2829n
meas tran h4p find v(bp) at=3222n
meas tran h4n find v(bn) at=3222n
let vin_p = 0.475
let vin_n = 0.725
let vref_p = 0.85
let vref_n = 0.35
let vcm_ = 0.5 * v(vdd)[0]
let err = vector(16)
let err[0] = s1p - vin_p
let err[1] = s1n - vin_n
let err[2] = h1p - vref_p
let err[3] = h1n - vref_n
let err[4] = s2p - vin_p
let err[5] = s2n - vin_n
let err[6] = h2p - vref_n
let err[7] = h2n - vref_p
let err[8] = s3p - vcm_
let err[9] = s3n - vcm_
let err[10] = h3p - vcm_
let err[11] = h3n - vcm_
let err[12] = s4p - vcm_
let err[13] = s4n - vcm_
let err[14] = h4p - vcm_
let err[15] = h4n - vcm_
let sel_error_pct = 100 * vecmax(abs(err)) / 0.5
echo "sel_error_pct = $&sel_error_pct"

* settling of the first DAC phase from the rise of P2D: BP up 0.375 V, BN down 0.375 V
let vh = 0.5 * v(vdd)[0]
meas tran t2d when v(p2d)=vh rise=1 from=400n to=700n
meas tran tp when v(bp)=0.849625 cross=last from=400n to=879n
meas tran tn when v(bn)=0.350375 cross=last from=400n to=879n
let settle_ns = (tp - t2d) * 1e9
if tn > tp
  let settle_ns = (tn - t2d) * 1e9
end
echo "settle_ns = $&settle_ns"
.endc
.end
