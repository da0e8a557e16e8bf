* trim_weights: OTA1 offset for each trim bit alone, for the model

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
* code 0
op
let vos = v(vgp) - v(vgn)
let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)
if abs(out_cm) > 50m
  echo "trim_weights: output common mode off VCMO, no figures"
  quit 1
end
set vos_0 = "$&vos"

* each bit alone, then mid code with and without CALM
alter et0 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_1 = "$&vos"
alter et0 gain = 0
alter et1 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_2 = "$&vos"
alter et1 gain = 0
alter et2 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_4 = "$&vos"
alter et2 gain = 0
alter et3 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_8 = "$&vos"
alter et3 gain = 0
alter et4 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_16 = "$&vos"
alter et4 gain = 0
alter et5 gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_32 = "$&vos"
alter ecalm gain = 1
op
let vos = v(vgp) - v(vgn)
set vos_calm = "$&vos"

let w0 = $vos_1 - $vos_0
let w1 = $vos_2 - $vos_0
let w2 = $vos_4 - $vos_0
let w3 = $vos_8 - $vos_0
let w4 = $vos_16 - $vos_0
let w5 = $vos_32 - $vos_0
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
