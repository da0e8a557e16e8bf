loop_seed: bias levels that start the switched run of the loop benches
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias
xota1 vdd 0 vcmi vcmi outp1 outn1 vbc1 ib1 fp1 fn1 vbc1 ota1
xota2 vdd 0 vcmi vcmi outp2 outn2 vbc2 ib2 vbc2 ota2
rout1 outp1 outn1 1meg
rout2 outp2 outn2 1meg

.control
op
let vcmo_op = v(vcmo)
let vcmi_op = v(vcmi)
let vbc1_op = v(vbc1)
let vbc2_op = v(vbc2)
echo "vcmo = $&vcmo_op"
echo "vcmi = $&vcmi_op"
echo "vbc1 = $&vbc1_op"
echo "vbc2 = $&vbc2_op"

* bias cell levels, the operating-point hints of the rig decks
let bias_nbias = v(xbias.nbias)
let bias_pbias = v(xbias.pbias)
let bias_ncas = v(xbias.ncas)
let bias_ncas_mid = v(xbias.ncas_mid)
let bias_start = v(xbias.start)
let bias_degen = v(xbias.degen)
echo "bias_nbias = $&bias_nbias"
echo "bias_pbias = $&bias_pbias"
echo "bias_ncas = $&bias_ncas"
echo "bias_ncas_mid = $&bias_ncas_mid"
echo "bias_start = $&bias_start"
echo "bias_degen = $&bias_degen"
.endc
