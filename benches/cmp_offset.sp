* quantizer comparators: input-referred offsets from a clocked ramp

.include ../spice/quantizer.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* clock through 50 Ohm; the DC value holds the comparators in reset for the operating point
vclk clks 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
rclk clks clk 50
* Time points every nanosecond for 20 ns after each edge of CLK, where the
* clock generator's phases and the latches switch: sources that drive
* nothing but place breakpoints. Without them the first steps after a rise
* of CLK can stop the run on a too-small time step (design failure log).
vbp0 bp0 0 pulse(0 1 101n 1n 1n 389.625n 781.25n)
rbp0 bp0 0 1meg
vbp1 bp1 0 pulse(0 1 103n 1n 1n 389.625n 781.25n)
rbp1 bp1 0 1meg
vbp2 bp2 0 pulse(0 1 105n 1n 1n 389.625n 781.25n)
rbp2 bp2 0 1meg
vbp3 bp3 0 pulse(0 1 107n 1n 1n 389.625n 781.25n)
rbp3 bp3 0 1meg
vbp4 bp4 0 pulse(0 1 109n 1n 1n 389.625n 781.25n)
rbp4 bp4 0 1meg
vbp5 bp5 0 pulse(0 1 111n 1n 1n 389.625n 781.25n)
rbp5 bp5 0 1meg
vbp6 bp6 0 pulse(0 1 113n 1n 1n 389.625n 781.25n)
rbp6 bp6 0 1meg
vbp7 bp7 0 pulse(0 1 115n 1n 1n 389.625n 781.25n)
rbp7 bp7 0 1meg
vbp8 bp8 0 pulse(0 1 117n 1n 1n 389.625n 781.25n)
rbp8 bp8 0 1meg
vbp9 bp9 0 pulse(0 1 119n 1n 1n 389.625n 781.25n)
rbp9 bp9 0 1meg
xclk vdd 0 clk p1 p1d p2 p2d lat p1b p1db p2b clkgen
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

* x2 ramps by 2 mV a cycle from 17 mV below to 17 mV above one nominal trip
* point (-1/6, 0, +1/6 of the reference) over 18 latches, one comparator
* after the other with a spare cycle between them. Latch k falls near
* 490.6 ns + k * 781.25 ns, and the low, middle and high ramps take latches
* 1 to 18, 20 to 37 and 39 to 56.
vramp dp 0 pwl(0 -0.101333 881.25n -0.101333 14943.75n -0.065333 15725n -0.018
+ 29787.5n 0.018 30568.75n 0.065333 44631.25n 0.101333)

* x2 from OTA2 in hold: about 1/gm behind Ci2 in series with its virtual ground
ex2p x2ps cm dp 0 0.5
ex2n x2ns cm dp 0 -0.5
rx2p x2ps x2p 10k
rx2n x2ns x2n 10k
cx2p x2p 0 0.1p
cx2n x2n 0 0.1p

xq vdd 0 x2p x2n refp refn lat ib d0 d0b d1 d1b d2 d2b quantizer

* next stage: two DAC units' gates and the route to both integrators
cd0 d0 0 30f
cd1 d1 0 30f
cd2 d2 0 30f
cd0b d0b 0 30f
cd1b d1b 0 30f
cd2b d2b 0 30f

.save v(vdd) v(d0) v(d1) v(d2) v(x2p) v(x2n)
* The clock generator's operating point fails at ss_cold without hints; the
* levels are those of CLK high (phi1), which the DC value of vclk holds
* (.nodeset takes numbers only, and 1.1 V is a hint near every supply).
* The generator's outputs are its ports, so their hints go on the nets they
* drive here; ngspice drops a hint on xclk.p1 as a node that does not exist.
.nodeset v(xclk.clkb)=0 v(xclk.a1)=1.1 v(p1)=1.1 v(p1d)=1.1 v(xclk.f1)=1.1
+ v(xclk.a2)=0 v(p2)=0 v(p2d)=0 v(xclk.f2)=0
* The project's reltol of 1e-4 stays: with 1e-3 one run in six stopped on a
* too-small time step in the clock generator at a rise of CLK.
.tran 1n 45.1u 0 20n
.control
run

* Every latch holds its decision for one period, so the mean of Q over 18
* periods from 20 ns after the first latch counts the high decisions. The
* first high one lies that many steps below the top of the ramp, and the
* trip point half a step below it. Offsets at the ends (+-18 mV) mean that
* the trip point lies at or beyond them.
let vsupply = v(vdd)[0]
meas tran mean_low avg v(d0) from=1291.875n to=15354.375n
meas tran mean_mid avg v(d1) from=16135.625n to=30198.125n
meas tran mean_high avg v(d2) from=30979.375n to=45041.875n
let offset_low_mv = 18 - 36 * mean_low / vsupply
let offset_mid_mv = 18 - 36 * mean_mid / vsupply
let offset_high_mv = 18 - 36 * mean_high / vsupply

* worst of three by magnitude, sign kept
let offset_worst_mv = offset_low_mv
if abs(offset_mid_mv) > abs(offset_worst_mv)
  let offset_worst_mv = offset_mid_mv
end
if abs(offset_high_mv) > abs(offset_worst_mv)
  let offset_worst_mv = offset_high_mv
end
echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_worst_mv = $&offset_worst_mv"
rusage time
.endc
.end
