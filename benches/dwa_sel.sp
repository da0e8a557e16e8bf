* dwa_sel: unit rotation cells between the quantizer and the DAC units, selects against the rotation rule
.include ../spice/quantizer.sp
.include ../spice/dwasel.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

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

* reference through 100 Ohm
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 100
rrefn refns refn 100
iib vdd ib 6u

* x2, one level a cycle from the rise of CLK, for the codes
* 0 3 1 0 3 1 0 3 1 2 2 2 3 0: counts 0, 3 and 1 from pointer 0, 1 and 2,
* then 2 from each, then all three comparators falling at once
vx2 dp 0 pwl(0n -0.2 881.25n -0.2 882.25n 0.2 1662.5n 0.2 1663.5n -0.04 2443.75n -0.04
+ 2444.75n -0.2 3225n -0.2 3226n 0.2 4006.25n 0.2 4007.25n -0.04 4787.5n -0.04 4788.5n -0.2
+ 5568.75n -0.2 5569.75n 0.2 6350n 0.2 6351n -0.04 7131.25n -0.04 7132.25n 0.04 7912.5n 0.04
+ 7913.5n 0.04 8693.75n 0.04 8694.75n 0.04 9475n 0.04 9476n 0.2 10256.25n 0.2 10257.25n -0.2)

* x2 from OTA2 in hold: about 1/gm behind Ci2 in series with its virtual ground
ex2p x2ps cm dp 0 0.5
ex2n x2ns cm dp 0 -0.5
rx2p x2ps x2p 10k
rx2n x2ns x2n 10k
cx2p x2p 0 0.1p
cx2n x2n 0 0.1p

xq vdd 0 x2p x2n refp refn lat ib d0 d0b d1 d1b d2 d2b quantizer

* rotation, released 200 ns into the first clock high as the chip releases
* the calibration logic
vrstn rstn 0 pwl(0 0 300n 0 301n {vdd})
xdwa vdd 0 p1 rstn vdd d0 d1 d2 s0 s0b s1 s1b s2 s2b dwasel
* route from the rotation cells to both integrators
cws0 s0 0 20f
cws1 s1 0 20f
cws2 s2 0 20f
cws0b s0b 0 20f
cws1b s1b 0 20f
cws2b s2b 0 20f

* int1's decoder, its three units on 0.667 pF and Cg's unit
vinp inps 0 0.475
vinn inns 0 0.725
rinp inps inp 1k
rinn inns inn 1k
vvg vg 0 {vdd/4}
xdrive1 vdd 0 p1d p2d 0 0 sample1 sample1b ref1 park1 park1b rst1b swdrive
xu0a vdd 0 s0 s0b sample1 sample1b ref1 park1 park1b inp inn refp refn cm b0ap b0an dacunit
xu1a vdd 0 s1 s1b sample1 sample1b ref1 park1 park1b inp inn refp refn cm b1ap b1an dacunit
xu2a vdd 0 s2 s2b sample1 sample1b ref1 park1 park1b inp inn refp refn cm b2ap b2an dacunit
xuga vdd 0 0 vdd sample1 sample1b ref1 park1 park1b cm cm cm cm cm bgp bgn dacunit
cb0ap b0ap vg 0.667p
cb0an b0an vg 0.667p
cb1ap b1ap vg 0.667p
cb1an b1an vg 0.667p
cb2ap b2ap vg 0.667p
cb2an b2an vg 0.667p
cbgp bgp vg 6.4f
cbgn bgn vg 6.4f

* int2's decoder and its three units on 0.1 pF
xdrive2 vdd 0 p1d p2d 0 0 sample2 sample2b ref2 park2 park2b rst2b swdrive
xu0b vdd 0 s0 s0b sample2 sample2b ref2 park2 park2b cm cm refp refn cm b0bp b0bn dacunit
xu1b vdd 0 s1 s1b sample2 sample2b ref2 park2 park2b cm cm refp refn cm b1bp b1bn dacunit
xu2b vdd 0 s2 s2b sample2 sample2b ref2 park2 park2b cm cm refp refn cm b2bp b2bn dacunit
cb0bp b0bp vg 0.1p
cb0bn b0bn vg 0.1p
cb1bp b1bp vg 0.1p
cb1bn b1bn vg 0.1p
cb2bp b2bp vg 0.1p
cb2bn b2bn vg 0.1p

.save v(vdd) v(clk) v(p1) v(p2d) v(d0) v(d1) v(d2) v(s0) v(s1) v(s2) v(s0b) v(s1b) v(s2b)
+ v(ref1) v(ref2)
+ v(xu0a.dpos) v(xu0a.dposb) v(xu0a.dneg) v(xu0a.dnegb)
+ v(xu1a.dpos) v(xu1a.dposb) v(xu1a.dneg) v(xu1a.dnegb)
+ v(xu2a.dpos) v(xu2a.dposb) v(xu2a.dneg) v(xu2a.dnegb)
+ v(xu0b.dpos) v(xu0b.dposb) v(xu0b.dneg) v(xu0b.dnegb)
+ v(xu1b.dpos) v(xu1b.dposb) v(xu1b.dneg) v(xu1b.dnegb)
+ v(xu2b.dpos) v(xu2b.dposb) v(xu2b.dneg) v(xu2b.dnegb)
.control
tran 0.1n 11.07u 0 2n

* a run that stopped early leaves no record, so the post fails
let tend = time[length(time) - 1]
if tend < 11.06u
  echo "dwa_sel: the run stopped at $&tend s"
  quit
end
wrdata dwa_sel_waves.txt v(clk) v(p1) v(p2d) v(d0) v(d1) v(d2) v(s0) v(s1) v(s2) v(s0b) v(s1b) v(s2b) v(ref1) v(ref2) v(xu0a.dpos) v(xu0a.dposb) v(xu0a.dneg) v(xu0a.dnegb) v(xu1a.dpos) v(xu1a.dposb) v(xu1a.dneg) v(xu1a.dnegb) v(xu2a.dpos) v(xu2a.dposb) v(xu2a.dneg) v(xu2a.dnegb) v(xu0b.dpos) v(xu0b.dposb) v(xu0b.dneg) v(xu0b.dnegb) v(xu1b.dpos) v(xu1b.dposb) v(xu1b.dneg) v(xu1b.dnegb) v(xu2b.dpos) v(xu2b.dposb) v(xu2b.dneg) v(xu2b.dnegb)
.endc
.end
