* bias start-up and output currents after a supply ramp from zero

vsupply vdd 0 pwl(0 0 1u {vdd})
vbias vdd vdd_bias 0

* consumer loads: PMOS diodes as in the OTAs and trim DAC, an NMOS diode as in the comparators
vmeas1 vdd load1 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=4u l=1u ng=1
vmeas2 vdd load2 0
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=4u l=1u ng=1
vmeast vdd loadt 0
xloadt ibt ibt loadt loadt sg13_lv_pmos w=2u l=1u ng=1
vmeasc ibc loadc 0
xloadc loadc loadc 0 0 sg13_lv_nmos w=2u l=2u ng=1

xdut vdd_bias 0 ib1 ib2 ibc ibt vcmo vcmi bias

.control
tran 20n 60u

* final values
meas tran ib1_end find i(vmeas1) at=60u
meas tran ib2_end find i(vmeas2) at=60u
meas tran ibt_end find i(vmeast) at=60u
meas tran ibc_end find i(vmeasc) at=60u
meas tran idd_end find i(vbias) at=60u
meas tran vcmo_end find v(vcmo) at=60u
meas tran vcmi_end find v(vcmi) at=60u
meas tran vdd_end find v(vdd) at=60u

* 95 % crossings from the start of the ramp, slowest output counts
let level1 = 0.95 * ib1_end
let level2 = 0.95 * ib2_end
let levelt = 0.95 * ibt_end
let levelc = 0.95 * ibc_end
meas tran rise_ib1 when i(vmeas1)=level1 rise=1
meas tran rise_ib2 when i(vmeas2)=level2 rise=1
meas tran rise_ibt when i(vmeast)=levelt rise=1
meas tran rise_ibc when i(vmeasc)=levelc rise=1
let slowest = rise_ib1
if rise_ib2 > slowest
  let slowest = rise_ib2
end
if rise_ibt > slowest
  let slowest = rise_ibt
end
if rise_ibc > slowest
  let slowest = rise_ibc
end

* common-mode taps within 1 mV of their final values
let vcmo_low = vcmo_end - 1e-3
let vcmi_low = vcmi_end - 1e-3
meas tran settle_vcmo when v(vcmo)=vcmo_low rise=1
meas tran settle_vcmi when v(vcmi)=vcmi_low rise=1
let vcm_settle_us = settle_vcmo * 1e6
if settle_vcmi > settle_vcmo
  let vcm_settle_us = settle_vcmi * 1e6
end

let startup_us = slowest * 1e6
let ib1_ua = ib1_end * 1e6
let ib2_ua = ib2_end * 1e6
let ibt_ua = ibt_end * 1e6
let ibc_ua = ibc_end * 1e6
let idd_ua = idd_end * 1e6
let vcmo_error_mv = abs(vcmo_end - vdd_end / 2) * 1e3
let vcmi_error_mv = abs(vcmi_end - vdd_end / 4) * 1e3
echo "startup_us = $&startup_us"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ibt_ua = $&ibt_ua"
echo "ibc_ua = $&ibc_ua"
echo "idd_ua = $&idd_ua"
echo "vcmo_error_mv = $&vcmo_error_mv"
echo "vcmi_error_mv = $&vcmi_error_mv"
echo "vcm_settle_us = $&vcm_settle_us"
.endc
.end
