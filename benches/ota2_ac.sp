ota2_ac: OTA2 inside int2, Tian probe at the input-pair gates, phi1 and phi2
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

* OTA2, voltage run
alter @vpr2p[acmag] = 1
alter @vpr2n[acmag] = 1
alter @vpr2n[acphase] = 180
ac dec 20 10 1g
let drive = (v(vg2p) - v(vg2n)) / 2
let gate = (v(g2p) - v(g2n)) / 2
let output = (v(x2n) - v(x2p)) / 2
wrdata dm2_phi1_v.txt drive gate output
alter @vpr2p[acmag] = 0
alter @vpr2n[acmag] = 0

* OTA2, current run
alter @ipr2p[acmag] = 1
alter @ipr2n[acmag] = 1
alter @ipr2n[acphase] = 180
ac dec 20 10 1g
let into_gate = (i(vpr2n) - i(vpr2p)) / 2
wrdata dm2_phi1_i.txt into_gate
alter @ipr2p[acmag] = 0
alter @ipr2n[acmag] = 0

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

* OTA2, voltage run
alter @vpr2p[acmag] = 1
alter @vpr2n[acmag] = 1
alter @vpr2n[acphase] = 180
ac dec 20 10 1g
let drive = (v(vg2p) - v(vg2n)) / 2
let gate = (v(g2p) - v(g2n)) / 2
let output = (v(x2n) - v(x2p)) / 2
wrdata dm2_phi2_v.txt drive gate output
alter @vpr2p[acmag] = 0
alter @vpr2n[acmag] = 0

* OTA2, current run
alter @ipr2p[acmag] = 1
alter @ipr2n[acmag] = 1
alter @ipr2n[acphase] = 180
ac dec 20 10 1g
let into_gate = (i(vpr2n) - i(vpr2p)) / 2
wrdata dm2_phi2_i.txt into_gate
alter @ipr2p[acmag] = 0
alter @ipr2n[acmag] = 0
.endc
.end
