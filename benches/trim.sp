* trim: OTA1 offset against the trim code, at the integrator's operating point

vsupply vdd 0 {vdd}

* bias and common-mode levels from the real bias cell
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
* OTA2 and comparator bias diodes
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=2u ng=1

* amplifier and trim DAC under test
xota vdd 0 vgp vgn outp outn cmc ib1 fp fn vbc ota1
xtrim vdd 0 fp fn t0 t1 t2 t3 t4 t5 calm ibt trimdac

* DC feedback, bench only
* Each output returns to the opposite virtual ground through 1 TH and a source
* of VCMI - VCMO, so the virtual grounds sit at VCMI as in the integrator.
lfbp outp fbp 1T
efbp vgn fbp vcmi vcmo 1
lfbn outn fbn 1T
efbn vgp fbn vcmi vcmo 1

* CMC held where the Castello-Gray CMFB settles, bench only
* Its charge balance leaves CMC - VCM(out) = VBC - VCMO in the steady state.
ecmc cmc 0 vol='v(vbc) + (v(outp) + v(outn)) / 2 - v(vcmo)'

* code pins through 100 Ohm, gain 1 for high and 0 for low
et0 t0_s 0 vdd 0 0
et1 t1_s 0 vdd 0 0
et2 t2_s 0 vdd 0 0
et3 t3_s 0 vdd 0 0
et4 t4_s 0 vdd 0 0
et5 t5_s 0 vdd 0 0
ecalm calm_s 0 vdd 0 0
rt0 t0_s t0 100
rt1 t1_s t1 100
rt2 t2_s t2 100
rt3 t3_s t3 100
rt4 t4_s t4 100
rt5 t5_s t5 100
rcalm calm_s calm 100

.control
set failed = 0

* code 0
* The CMC path copies the CMFB, so the output common mode may sit some
* millivolts off VCMO as it does in the integrator. Only a gross miss voids
* the run. The virtual grounds follow the outputs through efbp and efbn.
op
let vos = v(vgp) - v(vgn)
set vos_0 = "$&vos"
let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
if abs(out_cm) > 50m
  set failed = 1
end

* code 31
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_31 = "$&vos"

* code 32
alter et0 gain = 0
alter et1 gain = 0
alter et2 gain = 0
alter et3 gain = 0
alter et4 gain = 0
alter et5 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_32 = "$&vos"
let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
set out_cm_32 = "$&out_cm"
if abs(out_cm) > 50m
  set failed = 1
end

* code 32 with CALM
alter ecalm gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_32c = "$&vos"
alter ecalm gain = 0

* code 63
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_63 = "$&vos"
let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
if abs(out_cm) > 50m
  set failed = 1
end

* figures in mV and in steps
let vos0 = $vos_0 * 1e3
let vos31 = $vos_31 * 1e3
let vos32 = $vos_32 * 1e3
let vos32c = $vos_32c * 1e3
let vos63 = $vos_63 * 1e3
let up_mv = abs(vos63 - vos32)
let down_mv = abs(vos0 - vos32)
let range_mv = up_mv
if down_mv < up_mv
  let range_mv = down_mv
end
let lsb_mv = (vos63 - vos0) / 63
let out_cm_mv = $out_cm_32 * 1e3
echo "out_cm_mv = $&out_cm_mv"
echo "vos_code0_mv = $&vos0"
echo "vos_code32_mv = $&vos32"
echo "vos_code63_mv = $&vos63"

* A flat or reversed trim would give meaningless steps, so the bench stops.
if lsb_mv < 1e-3
  set failed = 1
end
if $failed = 1
  echo "trim: output common mode off VCMO or no trim action, no figures"
  quit 1
end
let carry_error_steps = (vos32 - vos31) / lsb_mv - 1
let carry_steps = abs(carry_error_steps)
let calm_shift_steps = (vos32c - vos32) / lsb_mv
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "carry_steps = $&carry_steps"
echo "carry_error_steps = $&carry_error_steps"
echo "calm_shift_steps = $&calm_shift_steps"
.endc
.end
