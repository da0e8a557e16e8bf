* ota2_loop: OTA2 in the phi2 configuration of int2, loop gain for the model

vsupply vdd 0 {vdd}

* bias
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias

* OTA1, trim and comparator bias diodes
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadt ibt ibt vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=2u ng=1

xota vdd 0 gp gn outp outn cmc ib2 vbc ota2

* probes between the virtual grounds and the gates, bench only
vdrive_p probe_p vgp 0
vprobe_p gate_p probe_p dc 0 ac 0
vgate_p gate_p gp 0
iprobe_p 0 probe_p dc 0 ac 0
vdrive_n probe_n vgn 0
vprobe_n gate_n probe_n dc 0 ac 0
vgate_n gate_n gn 0
iprobe_n 0 probe_n dc 0 ac 0

* Ci2 across, C2x and the three C2d units on the virtual grounds
xcip vgn outp cap_cmim w=19.95u l=19.95u
xcin vgp outn cap_cmim w=19.95u l=19.95u
xc2xp vgn 0 cap_cmim w=19.95u l=19.95u
xc2xn vgp 0 cap_cmim w=19.95u l=19.95u
xcdp0 vgn 0 cap_cmim w=8.11u l=8.11u
xcdp1 vgn 0 cap_cmim w=8.11u l=8.11u
xcdp2 vgn 0 cap_cmim w=8.11u l=8.11u
xcdn0 vgp 0 cap_cmim w=8.11u l=8.11u
xcdn1 vgp 0 cap_cmim w=8.11u l=8.11u
xcdn2 vgp 0 cap_cmim w=8.11u l=8.11u

* CMFB Cc, three comparator inputs and Cg as wire loads
xccp outp cmc cap_cmim w=11.3u l=11.3u
xccn outn cmc cap_cmim w=11.3u l=11.3u
cwvgp vgp 0 20f
cwvgn vgn 0 20f
cwoutp outp 0 100f
cwoutn outn 0 100f

* DC feedback through 1 TH and a source of VCMI - VCMO, bench only
lfbp outp fbp 1T
efbp vgn fbp vcmi vcmo 1
lfbn outn fbn 1T
efbn vgp fbn vcmi vcmo 1

* CMC held where the Castello-Gray CMFB settles, bench only
ecmc cmc 0 vol='v(vbc) + (v(outp) + v(outn)) / 2 - v(vcmo)'

.control
op
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
echo "ota2_out_cm_mv = $&out_cm_mv"
if abs(out_cm_mv) > 50
  echo "ota2_loop: output common mode off VCMO, no figures"
  quit 1
end

* voltage run
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
alter vprobe_n acphase = 180
ac dec 40 10 1G
let v_drive = v(probe_p) - v(probe_n)
let v_gate = v(gate_p) - v(gate_n)
wrdata ota2_vrun.txt v_drive v_gate

* current run
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter iprobe_n acphase = 180
ac dec 40 10 1G
let i_drive = i(vdrive_p) - i(vdrive_n)
let i_gate = i(vgate_p) - i(vgate_n)
wrdata ota2_irun.txt i_drive i_gate
.endc
.end
