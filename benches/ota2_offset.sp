* ota2_offset: OTA2 input-referred offset at the integrator's operating point

vsupply vdd 0 {vdd}

* bias and common-mode levels from the real bias cell
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
* OTA1, trim DAC and comparator bias diodes
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadt ibt ibt vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=2u ng=1

xota vdd 0 vgp vgn outp outn cmc ib2 vbc ota2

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

.control
op
let vos_mv = (v(vgp) - v(vgn)) * 1e3
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
echo "out_cm_mv = $&out_cm_mv"

* A gross common-mode miss means the closure did not hold, so no figure.
if abs(out_cm_mv) > 50
  echo "ota2_offset: output common mode off VCMO, no figure"
  quit 1
end
echo "vos_mv = $&vos_mv"
.endc
.end
