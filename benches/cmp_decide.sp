* quantizer comparators: decision time, threshold error, kickback and supply current

.include ../spice/quantizer.sp

vdd vdd 0 {vdd}
vcmp vdd vddq 0
vcm cm 0 {vdd/2}

* clock through 50 Ohm; the DC value holds the comparators in reset for the threshold sweep
vclk clks 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
rclk clks clk 50
xclk vdd 0 clk p1 p1d p2 p2d lat p1b p1db p2b clkgen
* The clock generator's operating point fails at ss_cold without hints; the
* levels are those of CLK high, where the DC sweeps hold the clock
* (.nodeset takes numbers only, and 1.1 V is a hint near every supply).
* The generator's outputs are its ports, so their hints go on the nets they
* drive here; ngspice drops a hint on xclk.p1 as a node that does not exist.
.nodeset v(xclk.clkb)=0 v(xclk.a1)=1.1 v(p1)=1.1 v(p1d)=1.1 v(xclk.f1)=1.1
+ v(xclk.a2)=0 v(p2)=0 v(p2d)=0 v(xclk.f2)=0
cp1 p1 0 0.5p
cp1d p1d 0 0.5p
cp2 p2 0 0.5p
cp2d p2d 0 0.5p

* reference through 100 Ohm, bias share of the three comparators
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 100
rrefn refns refn 100
iib vdd ib 6u

* x2 pattern, one value per cycle from the rise of CLK:
* a large opposite value, then 1 mV beyond one measured threshold
vbig big 0 dc 0 pwl(0 0 100n 0 101n -0.3 881.25n -0.3 882.25n 0 1662.5n 0 1663.5n 0.3 2443.75n 0.3
+ 2444.75n 0 4006.25n 0 4007.25n 0.3 4787.5n 0.3 4788.5n 0 5568.75n 0 5569.75n -0.3 6350n -0.3 6351n 0
+ 7131.25n 0 7132.25n 0.3 7912.5n 0.3 7913.5n 0)
vod od 0 dc 0 pwl(0 0 881.25n 0 882.25n 0.001 1662.5n 0.001 1663.5n 0 2443.75n 0 2444.75n -0.001
+ 3225n -0.001 3226n 0.001 4006.25n 0.001 4007.25n 0 4787.5n 0 4788.5n -0.001 5568.75n -0.001 5569.75n 0
+ 6350n 0 6351n 0.001 7131.25n 0.001 7132.25n 0 7912.5n 0 7913.5n -0.001)
vselm selm 0 dc 0 pwl(0 0 881.25n 0 882.25n 1 1662.5n 1 1663.5n 0 2443.75n 0 2444.75n 1 3225n 1 3226n 0)
vselh selh 0 dc 0 pwl(0 0 3225n 0 3226n 1 4006.25n 1 4007.25n 0 4787.5n 0 4788.5n 1 5568.75n 1 5569.75n 0)
vsell sell 0 dc 0 pwl(0 0 6350n 0 6351n 1 7131.25n 1 7132.25n 0 7912.5n 0 7913.5n 1)
vthm thm 0 0
vthh thh 0 0
vthl thl 0 0
vsweep sweep 0 0
bdiff dp 0 v = v(big) + v(od) + v(selm)*v(thm) + v(selh)*v(thh) + v(sell)*v(thl) + v(sweep)

* x2 from OTA2 in hold: about 1/gm behind Ci2 in series with its virtual ground
ex2p x2ps cm dp 0 0.5
ex2n x2ns cm dp 0 -0.5
rx2p x2ps x2p 10k
rx2n x2ns x2n 10k
cx2p x2p 0 0.1p
cx2n x2n 0 0.1p

xq vddq 0 x2p x2n refp refn lat ib d0 d0b d1 d1b d2 d2b quantizer

* next stage: every D and DB feeds one DAC unit in each integrator
vrefl refl 0 0.35
vrefh refh 0 0.85
xdrive vdd 0 p1d p2d 0 0 sample sampleb ref park parkb rstb swdrive
xu0a vdd 0 d0 d0b sample sampleb ref park parkb cm cm refh refl cm b0ap b0an dacunit
xu0b vdd 0 d0 d0b sample sampleb ref park parkb cm cm refh refl cm b0bp b0bn dacunit
xu1a vdd 0 d1 d1b sample sampleb ref park parkb cm cm refh refl cm b1ap b1an dacunit
xu1b vdd 0 d1 d1b sample sampleb ref park parkb cm cm refh refl cm b1bp b1bn dacunit
xu2a vdd 0 d2 d2b sample sampleb ref park parkb cm cm refh refl cm b2ap b2an dacunit
xu2b vdd 0 d2 d2b sample sampleb ref park parkb cm cm refh refl cm b2bp b2bn dacunit
cb0ap b0ap 0 0.1p
cb0an b0an 0 0.1p
cb0bp b0bp 0 0.1p
cb0bn b0bn 0 0.1p
cb1ap b1ap 0 0.1p
cb1an b1an 0 0.1p
cb1bp b1bp 0 0.1p
cb1bn b1bn 0 0.1p
cb2ap b2ap 0 0.1p
cb2an b2an 0 0.1p
cb2bp b2bp 0 0.1p
cb2bn b2bn 0 0.1p
* route from the quantizer to both integrators
cwd0 d0 0 20f
cwd1 d1 0 20f
cwd2 d2 0 20f

.control
* trip points of the preamps in reset, against 0 and +-1/6 of the 0.5 V reference
dc vsweep -0.12 0.12 5e-4
meas dc trip_low when v(xq.xlow.ap)=v(xq.xlow.an)
meas dc trip_mid when v(xq.xmid.ap)=v(xq.xmid.an)
meas dc trip_high when v(xq.xhigh.ap)=v(xq.xhigh.an)
let errors = vector(3)
let errors[0] = abs(trip_low + 0.5 / 6)
let errors[1] = abs(trip_mid)
let errors[2] = abs(trip_high - 0.5 / 6)
let threshold_error_mv = vecmax(errors) * 1e3
let trip_low_mv = trip_low * 1e3
let trip_mid_mv = trip_mid * 1e3
let trip_high_mv = trip_high * 1e3
echo "threshold_error_mv = $&threshold_error_mv"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "trip_high_mv = $&trip_high_mv"

* the transient runs 1 mV beyond the trip points just found
alter vthm dc = $&trip_mid
alter vthh dc = $&trip_high
alter vthl dc = $&trip_low
alter vclk dc = 0
tran 1n 8.4u
let vh = 0.5 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]

* cycle 1: middle comparator up after -0.3 V
meas tran f1 when v(p1)=vh fall=1 from=1081.25n to=1371.25n
meas tran q1 when v(d1)=vh rise=1 from=1081.25n to=1571.25n
meas tran s1 when v(d1)=vhigh rise=1 from=1081.25n to=1571.25n
meas tran e1 when v(p2d)=vlow rise=1 from=1081.25n to=1571.25n
* cycle 3: middle comparator down after +0.3 V
meas tran f3 when v(p1)=vh fall=1 from=2643.75n to=2933.75n
meas tran q3 when v(d1)=vh fall=1 from=2643.75n to=3133.75n
meas tran s3 when v(d1)=vlow fall=1 from=2643.75n to=3133.75n
meas tran e3 when v(p2d)=vlow rise=1 from=2643.75n to=3133.75n
* cycle 4: high comparator up, 84 mV below it the cycle before
meas tran f4 when v(p1)=vh fall=1 from=3425n to=3715n
meas tran q4 when v(d2)=vh rise=1 from=3425n to=3915n
meas tran s4 when v(d2)=vhigh rise=1 from=3425n to=3915n
meas tran e4 when v(p2d)=vlow rise=1 from=3425n to=3915n
* cycle 6: high comparator down after +0.3 V
meas tran f6 when v(p1)=vh fall=1 from=4987.5n to=5277.5n
meas tran q6 when v(d2)=vh fall=1 from=4987.5n to=5477.5n
meas tran s6 when v(d2)=vlow fall=1 from=4987.5n to=5477.5n
meas tran e6 when v(p2d)=vlow rise=1 from=4987.5n to=5477.5n
* cycle 8: low comparator up after -0.3 V
meas tran f8 when v(p1)=vh fall=1 from=6550n to=6840n
meas tran q8 when v(d0)=vh rise=1 from=6550n to=7040n
meas tran s8 when v(d0)=vhigh rise=1 from=6550n to=7040n
meas tran e8 when v(p2d)=vlow rise=1 from=6550n to=7040n
* cycle 10: low comparator down after +0.3 V
meas tran f10 when v(p1)=vh fall=1 from=8112.5n to=8390n
meas tran q10 when v(d0)=vh fall=1 from=8112.5n to=8390n
meas tran s10 when v(d0)=vlow fall=1 from=8112.5n to=8390n
meas tran e10 when v(p2d)=vlow rise=1 from=8112.5n to=8390n

* decision from the fall of P1 to Q at half supply, worst of six
let decisions = vector(6)
let decisions[0] = q1 - f1
let decisions[1] = q3 - f3
let decisions[2] = q4 - f4
let decisions[3] = q6 - f6
let decisions[4] = q8 - f8
let decisions[5] = q10 - f10
let decision_ns = vecmax(decisions) * 1e9

* Q within 10 % of its rail before P2D reaches 10 %
let margins = vector(6)
let margins[0] = e1 - s1
let margins[1] = e3 - s3
let margins[2] = e4 - s4
let margins[3] = e6 - s6
let margins[4] = e8 - s8
let margins[5] = e10 - s10
let p2d_margin_ns = vecmin(margins) * 1e9

* x2 disturbance from the decisions, 2 ns before to 20 ns after each P1 fall
let disturbance = abs(v(x2p) - v(x2n) - v(dp))
let window = (time ge (f1 - 2e-9)) * (time le (f1 + 20e-9))
let window = window + (time ge (f3 - 2e-9)) * (time le (f3 + 20e-9))
let window = window + (time ge (f4 - 2e-9)) * (time le (f4 + 20e-9))
let window = window + (time ge (f6 - 2e-9)) * (time le (f6 + 20e-9))
let window = window + (time ge (f8 - 2e-9)) * (time le (f8 + 20e-9))
let window = window + (time ge (f10 - 2e-9)) * (time le (f10 + 20e-9))
let kickback_mv = vecmax(disturbance * window) * 1e3

* three comparators over nine whole cycles, ladder excluded
meas tran iavg avg i(vcmp) from=881.25n to=7912.5n
let idd_ua = iavg * 1e6

echo "decision_ns = $&decision_ns"
echo "p2d_margin_ns = $&p2d_margin_ns"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
