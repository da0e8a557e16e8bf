loop_tran: switched int1 and int2, phi2 averages of the common modes
.include ../spice/integ1.sp
.include ../spice/integ2.sp
.include integ1_rig.sp

* Zero input, the DAC alternating between +1/3 and -1/3, x2 at zero.
* Int2 is held in reset by the rig, which keeps its common modes.
vdd vdd 0 {vdd}
vvin vin 0 0
vx2 x2 0 0
vd0 d0 0 {vdd}
vd1 d1 0 pulse(0 {vdd} 0 1n 1n 780.25n 1562.5n)
* trim at mid code
xrig vdd vin x2 d0 d1 0 0 0 0 0 0 0 0 vdd x1p x1n p1 p2 p2d integ1_rig

* Both CMFBs start at their balance and both integrators at their common
* modes. At ss_cold the operating point comes from ngspice's transient
* fallback, which leaves x1's common mode about 0.35 V high in the first
* cycles. Int1's virtual grounds, which have no DC path, then close about a
* quarter of their remaining distance every two cycles, so up to 48 cycles
* are run (0.4 mV of drift over the last two at ss_cold), and the control
* block below stops the run sooner where the levels have settled.
.ic v(x1p)={vcmo_seed} v(x1n)={vcmo_seed} v(xrig.xint1.xcore.vgp)={vcmi_seed} v(xrig.xint1.xcore.vgn)={vcmi_seed}
.ic v(xrig.xint1.xcore.cmc)={vbc1_seed}
.ic v(xrig.x2load_p)={vcmo_seed} v(xrig.x2load_n)={vcmo_seed} v(xrig.xint2.vgp)={vcmi_seed} v(xrig.xint2.vgn)={vcmi_seed}
.ic v(xrig.xint2.cmc)={vbc2_seed}

.save v(x1p) v(x1n) v(p2) v(xrig.xint1.xcore.vgp) v(xrig.xint1.xcore.vgn) v(xrig.xint1.xcore.cmc)
+ v(xrig.x2load_p) v(xrig.x2load_n) v(xrig.xint2.cmc) v(vdd)
.tran 0.5n 36.8u 0 2n

.control
* The run is read at checkpoints, every four cycles from the 16th, and stops
* at the first where no level moved more than 1 mV over its last two cycles
* there and at the checkpoint before (kawmod.loopbench refuses a run above
* the same 1 mV); a run that never gets there goes on to the 48th cycle.
* At tt the levels at the 24th cycle lie within 1.4 mV of those at the 48th.
* A checkpoint falls 80 ns after the fall of P2 that ends its cycle (P2
* falls at CLK's rise, every 781.25 ns from the start).
set calm_before = 0
foreach cycle 16 20 24 28 32 36 40 44 48
  let tcheck = ($cycle - 1) * 781.25n + 80n
  if $cycle < 48
    stop when time > $&tcheck
  end
  if $cycle = 16
    run
  else
    resume
  end
  delete all
  let vg1_cm = (v(xrig.xint1.xcore.vgp) + v(xrig.xint1.xcore.vgn)) / 2
  let out1_cm = (v(x1p) + v(x1n)) / 2
  let cc1 = out1_cm - v(xrig.xint1.xcore.cmc)
  let cc2 = (v(xrig.x2load_p) + v(xrig.x2load_n)) / 2 - v(xrig.xint2.cmc)
  let half = v(vdd)[0] / 2
  let rise_last = $cycle - 1
  let rise_before = $cycle - 3
  let fall_before = $cycle - 2
* P2 starts high, so the phi2 of cycle k runs from its rise k to its fall k + 1
  meas tran phi2_start when v(p2)=half rise=$&rise_last
  meas tran phi2_end when v(p2)=half fall=$cycle
  meas tran vg1_avg avg vg1_cm from=$&phi2_start to=$&phi2_end
  meas tran out1_avg avg out1_cm from=$&phi2_start to=$&phi2_end
  meas tran cc1_avg avg cc1 from=$&phi2_start to=$&phi2_end
  meas tran cc2_avg avg cc2 from=$&phi2_start to=$&phi2_end
* two cycles earlier, at the same DAC code, to show the levels have settled
  meas tran phi2_before when v(p2)=half rise=$&rise_before
  meas tran phi2_before_end when v(p2)=half fall=$&fall_before
  meas tran vg1_before avg vg1_cm from=$&phi2_before to=$&phi2_before_end
  meas tran out1_before avg out1_cm from=$&phi2_before to=$&phi2_before_end
  meas tran cc1_before avg cc1 from=$&phi2_before to=$&phi2_before_end
  let vg1_drift_mv = abs(vg1_avg - vg1_before) * 1e3
  let out1_drift_mv = abs(out1_avg - out1_before) * 1e3
  let cc1_drift_mv = abs(cc1_avg - cc1_before) * 1e3
  echo "checkpoint $cycle: vg1 $&vg1_avg out1 $&out1_avg cc1 $&cc1_avg drift $&vg1_drift_mv $&out1_drift_mv $&cc1_drift_mv mV"
  let calm = (vg1_drift_mv <= 1) & (out1_drift_mv <= 1) & (cc1_drift_mv <= 1)
  if calm
    if $calm_before
      break
    end
    set calm_before = 1
  else
    set calm_before = 0
  end
end

echo "tran_cycles = $cycle"
echo "tran_vg1_cm = $&vg1_avg"
echo "tran_out1_cm = $&out1_avg"
echo "tran_cc1 = $&cc1_avg"
echo "tran_cc2 = $&cc2_avg"
echo "tran_vg1_drift_mv = $&vg1_drift_mv"
echo "tran_out1_drift_mv = $&out1_drift_mv"
echo "tran_cc1_drift_mv = $&cc1_drift_mv"
.endc
