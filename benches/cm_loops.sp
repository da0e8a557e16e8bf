cm_loops: both common-mode loops, opened at CMC between the CMFB and the OTA
* Run by kawmod.loopbench, which puts the models, the cells, the probed
* integrators and the Cc voltages of the switched run in front of it.
.include loop_rig.sp

.control
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* phi1 held
alter @vp1[dc] = $supply
alter @vp1d[dc] = $supply
alter @vp2[dc] = 0
alter @vp2d[dc] = 0
op
let vg1_cm = (v(vg1p) + v(vg1n)) / 2
let out1_cm = (v(x1p) + v(x1n)) / 2
let vg2_cm = (v(vg2p) + v(vg2n)) / 2
let out2_cm = (v(x2p) + v(x2n)) / 2
echo "ac_vg1_cm_phi1 = $&vg1_cm"
echo "ac_out1_cm_phi1 = $&out1_cm"
echo "ac_vg2_cm_phi1 = $&vg2_cm"
echo "ac_out2_cm_phi1 = $&out2_cm"

* CMC of int1, voltage run
alter @vprc1[acmag] = 1
ac dec 20 10 1g
let output = (v(x1p) + v(x1n)) / 2
wrdata cm1_phi1_v.txt v(cmc1) v(cmc1g) output
alter @vprc1[acmag] = 0

* CMC of int1, current run
alter @iprc1[acmag] = 1
ac dec 20 10 1g
let into_gate = -i(vprc1)
wrdata cm1_phi1_i.txt into_gate
alter @iprc1[acmag] = 0

* CMC of int2, voltage run
alter @vprc2[acmag] = 1
ac dec 20 10 1g
let output = (v(x2p) + v(x2n)) / 2
wrdata cm2_phi1_v.txt v(cmc2) v(cmc2g) output
alter @vprc2[acmag] = 0

* CMC of int2, current run
alter @iprc2[acmag] = 1
ac dec 20 10 1g
let into_gate = -i(vprc2)
wrdata cm2_phi1_i.txt into_gate
alter @iprc2[acmag] = 0

* phi2 held
alter @vp1[dc] = 0
alter @vp1d[dc] = 0
alter @vp2[dc] = $supply
alter @vp2d[dc] = $supply
op
let vg1_cm = (v(vg1p) + v(vg1n)) / 2
let out1_cm = (v(x1p) + v(x1n)) / 2
let vg2_cm = (v(vg2p) + v(vg2n)) / 2
let out2_cm = (v(x2p) + v(x2n)) / 2
echo "ac_vg1_cm_phi2 = $&vg1_cm"
echo "ac_out1_cm_phi2 = $&out1_cm"
echo "ac_vg2_cm_phi2 = $&vg2_cm"
echo "ac_out2_cm_phi2 = $&out2_cm"

* CMC of int1, voltage run
alter @vprc1[acmag] = 1
ac dec 20 10 1g
let output = (v(x1p) + v(x1n)) / 2
wrdata cm1_phi2_v.txt v(cmc1) v(cmc1g) output
alter @vprc1[acmag] = 0

* CMC of int1, current run
alter @iprc1[acmag] = 1
ac dec 20 10 1g
let into_gate = -i(vprc1)
wrdata cm1_phi2_i.txt into_gate
alter @iprc1[acmag] = 0

* CMC of int2, voltage run
alter @vprc2[acmag] = 1
ac dec 20 10 1g
let output = (v(x2p) + v(x2n)) / 2
wrdata cm2_phi2_v.txt v(cmc2) v(cmc2g) output
alter @vprc2[acmag] = 0

* CMC of int2, current run
alter @iprc2[acmag] = 1
ac dec 20 10 1g
let into_gate = -i(vprc2)
wrdata cm2_phi2_i.txt into_gate
alter @iprc2[acmag] = 0
.endc
.end
