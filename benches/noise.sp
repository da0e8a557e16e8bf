noise: OTA1 inside the drawn int1, phi2 held, for the input-referred noise estimate
* Run by kawmod.noisebench, which puts the models, the cells, the probed
* integrators and the switched run's levels in front of it.
.include loop_rig.sp

* sampling branch as its mean resistance 1/(fs Cs1), noiseless, bench only
* Without it the gate current noise of the pair integrates on the capacitors
* without bound at low frequency. In the switched loop that current acts as
* an input current, which reaches the input through 1/(fs Cs1).
vsample sample_level 0 {vg1_level}
rsamplep vg1p sample_level 390.6k noisy=0
rsamplen vg1n sample_level 390.6k noisy=0

.control
op
let out_cm_mv = ((v(x1p) + v(x1n)) / 2 - v(vcmo)) * 1e3
echo "out_cm_mv = $&out_cm_mv"
if abs(out_cm_mv) > 50
  echo "noise: output common mode off VCMO, no figures"
  quit 1
end

* loop runs without the sampling-branch resistance, which only the noise run needs
alter rsamplep resistance = 1e15
alter rsamplen resistance = 1e15

* voltage run
alter @vpr1p[acmag] = 0.5
alter @vpr1n[acmag] = 0.5
alter @vpr1n[acphase] = 180
ac dec 40 10 1G
let v_drive = v(vg1p) - v(vg1n)
let v_gate = v(g1p) - v(g1n)
wrdata noise_vrun.txt v_drive v_gate
alter @vpr1p[acmag] = 0
alter @vpr1n[acmag] = 0

* current run
alter @ipr1p[acmag] = 0.5
alter @ipr1n[acmag] = 0.5
alter @ipr1n[acphase] = 180
ac dec 40 10 1G
let i_gate = i(vpr1n) - i(vpr1p)
let i_drive = 1 - i_gate
wrdata noise_irun.txt i_drive i_gate
alter @ipr1p[acmag] = 0
alter @ipr1n[acmag] = 0

* noise density at the gates
* .noise needs the default sparse solver, because KLU gives wrong results.
* It refers to vpr1p alone, in series with the P-side gate.
alter rsamplep resistance = 390.6k
alter rsamplen resistance = 390.6k
alter @vpr1p[acmag] = 1
noise v(x1p, x1n) vpr1p dec 40 10 100Meg
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
