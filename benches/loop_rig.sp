* loop_rig: both probed integrators with their phases held, probes idle

vdd vdd 0 {vdd}

* bias, reference and input through their source resistances
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
vrefp refp_s 0 0.85
vrefn refn_s 0 0.35
rrefp refp_s refp 100
rrefn refn_s refn 100
vinp inp_s 0 0.6
vinn inn_s 0 0.6
rinp inp_s inp 1k
rinn inn_s inn 1k

* phases held at DC, phi2 unless a bench alters them
vp1 p1 0 0
vp1d p1d 0 0
vp2 p2 0 {vdd}
vp2d p2d 0 {vdd}
ep1b p1b 0 vdd p1 1
ep1db p1db 0 vdd p1d 1
ep2b p2b 0 vdd p2 1

* DAC code +1/3, trim at mid code
vdhigh dhigh 0 {vdd}
vt5 t5 0 {vdd}

xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 ibt p1 p1b p1d p2 p2b p2d 0 0
+ dhigh 0 dhigh 0 0 vdd 0 0 0 0 0 t5 x2p x2n x1p x1n
+ vg1p vg1n g1p g1n cmc1 cmc1g int1core_probed
xint2 vdd 0 x1p x1n refp refn vcmi vcmo ib2 p1 p1b p1d p1db p2 p2b p2d 0 0
+ dhigh 0 dhigh 0 0 vdd x2p x2n
+ vg2p vg2n g2p g2n cmc2 cmc2g integ2_probed

* three comparator inputs, each about 30 fF, stand in for the quantizer
cqp x2p 0 90f
cqn x2n 0 90f

* Tian probes, OTA side positive
vpr1p g1p vg1p dc 0 ac 0
vpr1n g1n vg1n dc 0 ac 0
ipr1p 0 vg1p dc 0 ac 0
ipr1n 0 vg1n dc 0 ac 0
vpr2p g2p vg2p dc 0 ac 0
vpr2n g2n vg2n dc 0 ac 0
ipr2p 0 vg2p dc 0 ac 0
ipr2n 0 vg2n dc 0 ac 0
vprc1 cmc1g cmc1 dc 0 ac 0
iprc1 0 cmc1 dc 0 ac 0
vprc2 cmc2g cmc2 dc 0 ac 0
iprc2 0 cmc2 dc 0 ac 0

* DC closure of the differential loops
* Each 1 TH path carries VCMI less the output common mode, which is VCMI -
* VCMO where the CMFB holds the outputs exactly at VCMO. The virtual grounds
* then sit at VCMI, as charge puts them in the switched circuit, even where
* the CMFB leaves the outputs a few mV off. vshift1 moves int1's virtual
* grounds by +- 0.12 V for the ends of the input common-mode range. The
* levels are numbers: taken from the VCMI node, the shifted closure pulled
* that node to 2 V in the op. int2's is the bias block's VCMI from the seed
* run. int1's is the phi2 average of its virtual grounds in the switched
* run, because the drawn core's wiring and switch charge leave them about
* 14 mV below VCMI at tt.
bk1p k1ps 0 v = (v(x1p) - v(x1n)) / 2 + {vg1_level}
bk1n k1ns 0 v = (v(x1n) - v(x1p)) / 2 + {vg1_level}
vshift1p k1p k1ps dc 0
vshift1n k1n k1ns dc 0
lk1p k1p vg1n 1e12
lk1n k1n vg1p 1e12
bk2p k2p 0 v = (v(x2p) - v(x2n)) / 2 + {vcmi_level}
bk2n k2n 0 v = (v(x2n) - v(x2p)) / 2 + {vcmi_level}
lk2p k2p vg2n 1e12
lk2n k2n vg2p 1e12

* DC paths of CMC
* The switched CMFB keeps Cc at the voltage it settles to (ccvolt1, ccvolt2),
* so CMC follows the output common mode less that voltage.
bkc1 kc1 0 v = (v(x1p) + v(x1n)) / 2 - {ccvolt1}
lkc1 kc1 cmc1 1e12
bkc2 kc2 0 v = (v(x2p) + v(x2n)) / 2 - {ccvolt2}
lkc2 kc2 cmc2 1e12
