* ota1_noise: OTA1 in the phi2 configuration of int1 from its schematic leaves, for the model's noise and OTA1 loop terms

vsupply vdd 0 {vdd}

* bias
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias

* OTA2 and comparator bias diodes
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=2u ng=1

* amplifier, trim at mid code
xota vdd 0 gp gn outp outn cmc ib1 fp fn vbc ota1
xtrim vdd 0 fp fn 0 0 0 0 0 vdd 0 ibt trimdac

* probes between the virtual grounds and the gates, bench only
* The voltage run drives vprobe_p and vprobe_n in antiphase, the current run
* drives iprobe_p and iprobe_n. .noise refers to vprobe_p alone, which puts
* the input-referred density at the pair's gates.
vdrive_p probe_p vgp 0
vprobe_p gate_p probe_p dc 0 ac 0
vgate_p gate_p gp 0
iprobe_p 0 probe_p dc 0 ac 0
vdrive_n probe_n vgn 0
vprobe_n gate_n probe_n dc 0 ac 0
vgate_n gate_n gn 0
iprobe_n 0 probe_n dc 0 ac 0

* Ci1, 12 units a side
xcip0 vgn outp cap_cmim w=21.03u l=21.03u
xcip1 vgn outp cap_cmim w=21.03u l=21.03u
xcip2 vgn outp cap_cmim w=21.03u l=21.03u
xcip3 vgn outp cap_cmim w=21.03u l=21.03u
xcip4 vgn outp cap_cmim w=21.03u l=21.03u
xcip5 vgn outp cap_cmim w=21.03u l=21.03u
xcip6 vgn outp cap_cmim w=21.03u l=21.03u
xcip7 vgn outp cap_cmim w=21.03u l=21.03u
xcip8 vgn outp cap_cmim w=21.03u l=21.03u
xcip9 vgn outp cap_cmim w=21.03u l=21.03u
xcip10 vgn outp cap_cmim w=21.03u l=21.03u
xcip11 vgn outp cap_cmim w=21.03u l=21.03u
xcin0 vgp outn cap_cmim w=21.03u l=21.03u
xcin1 vgp outn cap_cmim w=21.03u l=21.03u
xcin2 vgp outn cap_cmim w=21.03u l=21.03u
xcin3 vgp outn cap_cmim w=21.03u l=21.03u
xcin4 vgp outn cap_cmim w=21.03u l=21.03u
xcin5 vgp outn cap_cmim w=21.03u l=21.03u
xcin6 vgp outn cap_cmim w=21.03u l=21.03u
xcin7 vgp outn cap_cmim w=21.03u l=21.03u
xcin8 vgp outn cap_cmim w=21.03u l=21.03u
xcin9 vgp outn cap_cmim w=21.03u l=21.03u
xcin10 vgp outn cap_cmim w=21.03u l=21.03u
xcin11 vgp outn cap_cmim w=21.03u l=21.03u

* Cs1 and Cg on the virtual grounds, bottom plates on quiet nodes
* The switches are left out because their noise is the kT/C term.
xcsp0 vgn 0 cap_cmim w=21.03u l=21.03u
xcsp1 vgn 0 cap_cmim w=21.03u l=21.03u
xcsp2 vgn 0 cap_cmim w=21.03u l=21.03u
xcsn0 vgp 0 cap_cmim w=21.03u l=21.03u
xcsn1 vgp 0 cap_cmim w=21.03u l=21.03u
xcsn2 vgp 0 cap_cmim w=21.03u l=21.03u
xcgp vgp 0 cap_cmim w=2.02u l=2.02u
xcgn vgn 0 cap_cmim w=2.02u l=2.02u

* sampling branch as its mean resistance 1/(fs Cs1), noiseless, bench only
* Without it the gate current noise of the pair integrates on the capacitors
* without bound at low frequency. In the switched loop that current acts as
* an input current, which reaches the input through 1/(fs Cs1).
evcmi vcmi_quiet 0 vcmi 0 1
rscp vgp vcmi_quiet 390.6k noisy=0
rscn vgn vcmi_quiet 390.6k noisy=0

* CMFB Cc on the outputs, wire loads
* C2x sits on x1 only in phi1 and is left off. The lighter load raises the
* loop crossover and with it the folded thermal term.
xccp outp cmc cap_cmim w=11.3u l=11.3u
xccn outn cmc cap_cmim w=11.3u l=11.3u
cwvgp vgp 0 40f
cwvgn vgn 0 40f
cwoutp outp 0 60f
cwoutn outn 0 60f

* rppd divider on its own, to show that the poly resistors make noise
vrtest rt_in 0 dc 0.1 ac 0
xrt1 rt_in rt_mid 0 rppd w=0.5u l=10u
xrt2 rt_mid 0 0 rppd w=0.5u l=10u

* DC feedback through 1 TH and a source of VCMI - VCMO, bench only
lfbp outp fbp 1T
efbp vgn fbp vcmi vcmo 1
lfbn outn fbn 1T
efbn vgp fbn vcmi vcmo 1

* CMC held where the Castello-Gray CMFB settles, bench only
ecmc cmc 0 vol='v(vbc) + (v(outp) + v(outn)) / 2 - v(vcmo)'

.control
echo "noise: an estimate from .noise, the loop crossover and computed kT/C"
op
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcmo)) * 1e3
echo "out_cm_mv = $&out_cm_mv"
if abs(out_cm_mv) > 50
  echo "noise: output common mode off VCMO, no figures"
  quit 1
end
let divider_ohm = 0.1 / abs(i(vrtest)) / 4

* resistor check
* Noise runs on the default sparse solver, because KLU gives wrong .noise
* results. The divider's thermal density must give a plausible temperature.
noise v(rt_mid) vrtest lin 2 100k 110k
setplot previous
let resistor_kelvin = mean(onoise_spectrum ^ 2) / (4 * 1.380649e-23 * op1.divider_ohm)
echo "resistor_kelvin = $&resistor_kelvin"
if resistor_kelvin < 150
  echo "noise: the rppd divider is too quiet for its temperature, no figures"
  quit 1
end
if resistor_kelvin > 600
  echo "noise: the rppd divider is too loud for its temperature, no figures"
  quit 1
end

* loop runs without the sampling-branch resistance, which only the noise run needs
alter rscp resistance = 1e15
alter rscn resistance = 1e15

* voltage run
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
alter vprobe_n acphase = 180
ac dec 40 10 1G
let v_drive = v(probe_p) - v(probe_n)
let v_gate = v(gate_p) - v(gate_n)
wrdata noise_vrun.txt v_drive v_gate

* current run
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter iprobe_n acphase = 180
ac dec 40 10 1G
let i_drive = i(vdrive_p) - i(vdrive_n)
let i_gate = i(vgate_p) - i(vgate_n)
wrdata noise_irun.txt i_drive i_gate

* noise density at the gates
alter rscp resistance = 390.6k
alter rscn resistance = 390.6k
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
alter vprobe_p acmag = 1
alter vprobe_n acmag = 0
noise v(outp, outn) vprobe_p dec 40 10 100Meg
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
