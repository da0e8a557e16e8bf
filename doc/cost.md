# Simulation cost

What each part of CI costs, what was done to bring the modulator's
transistor runs down, and what the next additions would cost. Every figure
names the run that made it.

## Devices that only repeated

The 16-cycle slice of the modulator held 1,036 MOS devices on the
schematic at commit baccb91. Three changes removed devices without
changing what the circuit does:

- the transmission gates lost their own enable inverters; the clock
  generator and the switch drivers already make both phases, so they now
  drive P1B, P2B and P1DB, and every gate takes both;
- the DAC units' phase decoding moved into one driver per integrator
  (swdrive), and each unit keeps only the gating of its own bit;
- the trim DAC's bits became one device each at the summed width (the kit's
  mismatch scales with 1/sqrt(W L m), so each bit keeps its sigma; the
  layout still draws unit fingers, which LVS merges).

That left 714 MOS devices on the schematic. The drawn core extracts to 765
transistors, one per finger, and `kawmod.merge` joins the parallel ones
with equal terminals, size and length into 264 (`make extracted`), which
the benches simulate.

## The 16-cycle slice

ngspice's rusage of a 16-cycle slice at ss_cold, reltol 1e-4 and a 2 ns
step limit, schematic, run alone on the machine:

| Netlist | CPU (s) | Time points | Rejected | Iterations |
|---|---|---|---|---|
| baccb91, 1,036 MOS | 346.8 | 18,388 | 3,977 | 61,547 |
| after the switch rework, 714 MOS, cold start | 229.3 | not kept | not kept | not kept |

Device evaluation took 298 of the 346.8 s before. With reltol 1e-3 and
the same limit the slice took 131.6 s, but whole runs with reltol 1e-3 do
not get through (below).

## Solver settings

The aim was a 144-cycle mod_dc run at ss_cold in 8 CPU minutes with the
step limit gone. Every setting looser than reltol 1e-4 with a 2 ns limit
stopped a whole run on "timestep too small" a few nanoseconds after a clock
edge, at tt or ss_cold or both; the design failure log lists each attempt,
its stop time and the three suspects that were ruled out. mod_dc therefore
keeps reltol 1e-4 and a 2 ns limit. In whole runs at +0.25 V with the drawn
core extracted, on a machine loaded with about nine jobs for eight cores,
that took 89 minutes of wall time at ss_cold and 85 at tt, with a DC error
of 0.032 % of full scale at both (signoff sim of the DC bench with these
settings). The 8-minute target is missed by about ten times; the best
figure for a whole run is the one above.

A copy of the tt deck run for 2 µs from power-up gave 3,422 time points,
12,443 iterations and 119 s with int1core from its schematic, and 3,702
points, 13,009 iterations and 142 s with it extracted, so the drawn core
adds about a fifth.

## CI

The bench minutes of the CI run of commit 4442b87 (80 minutes on eight
cores, 552 CPU minutes) are in the README's results section, printed by
`.ci/run` from the run folders (`python3 -m kawmod.cputime`). They are wall
minutes of single-threaded runs, so they equal CPU minutes only where each
run had a core to itself. The five DC runs took 246.5 of the 538.2 bench
minutes, 50.4 the longest at ss_cold, offset_cal 97.2 over its 60 samples,
model_dc 55.3 and cal_cosim 45.2. The CI run before it (commit 1109c34,
without offset_cal) took 83 minutes and 434 CPU minutes.

## Outside CI

| Target | What | Cost |
|---|---|---|
| `make crossings` | each block's shortest bench at five crossings | 116 CPU minutes for the first run of all twelve benches |
| `make mismatch` | OTA1, comparator and OTA2 offsets, 20 samples at three corners | about 3 CPU minutes a sample of OTA1's bench at ss_cold and 2.3 of the comparators' |
| `make offset` | CI's offset_cal alone, 20 samples at three corners, for its per-sample page | about 1.5 CPU minutes a sample, 96.4 bench minutes in all |
| `make offset_cm` | offset_cal at ff_hot with the input common mode at 0.5 V and 0.7 V, 40 samples | about 1.5 CPU minutes a sample |
| `make flow` | the calibration logic through the OpenROAD flow | 1.4 minutes |

## The model, the calibration logic and the offset procedure

What the budget of the previous cost review estimated for the additions,
against what the CI runs of commits 1109c34 and 4442b87 measured:

| Addition | Runs | Estimate (CPU minutes) | 1109c34 (bench minutes) | 4442b87 (bench minutes) |
|---|---|---|---|---|
| model_agreement: its own transistor record, 16 + 48 cycles | 3 corners | 110 | 82.7 (model_dc) | 55.3, ss_cold stopped early |
| cal_cosim: int1, int2 and the middle comparator for 164 cycles | 2 samples | 60 to 100 | 75.7 | 45.2, fast settings |
| offset_cal: calibration-mode offset, search, residual of every code found | 20 samples, 3 corners | 120 | outside CI | 97.2 |
| model parameter benches, model runs, logic tests, the flow | 3 corners | 20 | 9.6 (model_sndr, cal_model, cal_tb, cal_flow) | 32.3, ss_cold stopped early |

The model's parameter benches are short: a capacitor deck read from the
cells, OTA1's noise and loop deck inside the extracted core, OTA2's loop
deck, the trim bit weights and OTA2's offset from operating points, and
resonator_g's 4.2 µs transient for g. The noise deck starts from the loop
benches' switched run of both integrators, as the noise bench does, and
that run and resonator_g's transient take most of the 4.5 CPU minutes of
a model_sndr run at tt (2.6 minutes before, when the noise deck built
OTA1's loop from the schematic leaves). The noise bench itself takes 2.2
to 2.6 CPU minutes a corner, nearly all of it in the switched run, where
the schematic deck took 2 s.

cal_cosim holds XSPICE code models (the d_cosim instance and its bridges),
and with any of them in a circuit ngspice lowers trtol from 7 to 1, which
multiplies the time points; the deck sets `xtrtol=7` before the run. A 3 µs
piece took 97 s before and 66 s after.

## The offset procedure and the co-simulation in CI

The first offset procedure ran integ1 in calibration mode at codes 32, 0
and 63 for the trim step, and then one residual run of nine cycles for
each code that the searches found, with reltol 1e-4 and a 2 ns step limit.
That took 4 to 7 CPU minutes a sample. Three changes brought it to about
1.5 (96.4 bench minutes for the 60 samples of `make offset`, run five at a
time beside other jobs):

- the trim bit weights and the half-step shift come from the operating
  points of OTA1 with its trim DAC, so the calibration-mode run holds the
  mid code only (one reset and three integrating cycles);
- every code found goes into one residual run, a segment of one reset and
  three cycles each, and the offset left is read over two cycles, one with
  the toggling DAC unit high and one low (against six cycles, this moved
  the residual of tt sample 1 by 6 µV);
- the residual run takes reltol 1e-3 with a 20 ns step limit, which moved
  the residual by about 0.02 mV against 1e-4 with 2 ns, at two fifths of the
  time. A run that these settings stop on a too-small time step is run
  again with 1e-4 and 2 ns, and the bench prints which settings gave the
  figure (residual_strict). None of the 60 samples needed it.

cal_cosim takes the same pair of settings with the same rerun. At tt its
two samples took 17.3 CPU minutes each with the fast pair, with the same
decisions and wrong_bits 0 (signoff sim of cal_cosim), against 38.2 bench
minutes each with the strict pair in the CI run of commit 1109c34.

The whole modulator's DC runs cannot take the fast pair, because their
runs are 144 cycles long and every looser setting stopped them part of the
way (section Solver settings). With offset_cal in CI, the whole run takes
552 CPU minutes, over twice the 200 that would land on two cores within 120
minutes, and it fits only on the eight cores of this machine. The rest has
to come from the DC runs: the solver failure that keeps the 2 ns limit, or
the device count of the comparators and the clock generator.

After that CI run the loop rig's switched run grew from ten to 24 cycles,
because at ss_cold VCMO had not recovered from the switched loads after
ten (design failure log). ota1_ac took 33.0 bench minutes for its three
corners in a signoff sim run beside eleven other runs (11.6 the longest),
against 10.4 in the CI run, and ota2_ac, cm_loops and the noise bench grow
alike. The CI cost after that change was not measured.
