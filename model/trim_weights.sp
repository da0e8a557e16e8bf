* trim_weights: OTA1 offset for each trim bit about the mid code, for the model
*
* The calibration ends within a few codes of 32, so each weight is the step
* that its bit makes there: bits 0 to 4 set one at a time on top of code 32,
* and bit 5 from code 31 to 32. Single bits from code 0 summed to a step
* from 31 to 32 of 0.36 mV where this deck gives 0.52 mV (tt, no mismatch,
* operating points of this circuit run by hand; failure log), since
* the offset is not quite linear in the trim current.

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
* mid code, then each lower bit on top of it
alter et5 gain = 1
op
let vos = v(vgp) - v(vgn)
let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
if abs(out_cm) > 50m
  echo "trim_weights: output common mode off VCMO, no figures"
  quit 1
end
set vos_32 = "$&vos"
alter et0 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_33 = "$&vos"
alter et0 gain = 0
alter et1 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_34 = "$&vos"
alter et1 gain = 0
alter et2 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_36 = "$&vos"
alter et2 gain = 0
alter et3 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_40 = "$&vos"
alter et3 gain = 0
alter et4 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_48 = "$&vos"
alter et4 gain = 0
* code 31: bit 5 off, bits 0 to 4 on
alter et5 gain = 0
alter et0 gain = 1
alter et1 gain = 1
alter et2 gain = 1
alter et3 gain = 1
alter et4 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_31 = "$&vos"
* mid code under CALM
alter et0 gain = 0
alter et1 gain = 0
alter et2 gain = 0
alter et3 gain = 0
alter et4 gain = 0
alter et5 gain = 1
alter ecalm gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_calm = "$&vos"

let w0 = $vos_33 - $vos_32
let w1 = $vos_34 - $vos_32
let w2 = $vos_36 - $vos_32
let w3 = $vos_40 - $vos_32
let w4 = $vos_48 - $vos_32
* bit 5 is what makes the step from 31 to 32 with the others
let w5 = w0 + w1 + w2 + w3 + w4 + $vos_32 - $vos_31
let shift = $vos_calm - $vos_32
let mid = $vos_32
echo "trim_w0 = $&w0"
echo "trim_w1 = $&w1"
echo "trim_w2 = $&w2"
echo "trim_w3 = $&w3"
echo "trim_w4 = $&w4"
echo "trim_w5 = $&w5"
echo "trim_shift = $&shift"
echo "trim_vos_mid = $&mid"
.endc
.end
