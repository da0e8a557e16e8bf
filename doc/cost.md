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

## Where the fast settings stop

The runs of this section are copies of the deck that
`signoff sim signoff/kawmodulator.toml mod_dc --corner ss_cold` writes
(+0.25 V, schematic with the core extracted), run by hand with
`ngspice -b run.sp` and ngspice's `rusage all`, one at a time on a core
of their own. Every one has `.option rshunt=1e12` in place of 1e15 and
reltol 1e-3 with no step limit, unless a row says otherwise. CPU is
ngspice's analysis time.

With those settings the ss_cold run stops at 36.3428 µs on "timestep too
small; trouble with node refp", after 14,252 accepted and 4,790 rejected
points (362 s). The stop is the same in every copy below that keeps the
step sequence, so a run to 40 µs reproduces it in six minutes.

REFP is not the element that fails. ngspice names the first node, in its
own numbering, that misses the convergence test in the last iteration,
and REFP is the first node of the deck that no source holds. With
zero-current sources placed ahead of the deck to number all 383 circuit
nodes first, the run stopped at the same time with the same counts and
named clk (nodes in alphabetical order) or xdut.xquant.xmid.xp (reverse
order). So every node, REFP included, was still moving by more than its
tolerance (0.85 mV at REFP) in the last iteration at a step of 1e-19 s,
where each node is held by its own capacitance. The failure is the whole
circuit's, not one device's current on REFP, which is why 1 nF on REFP
did not help (design failure log).

The stop is at the rise of P2, 14 ns after the fall of CLK. The last
accepted step was 3.2 ns long and took the clock generator's F1 from
1.08 to 0.54 V and A2 from 0 to 0.38 V in one step. The next step did not
converge, and neither did any of the 13 steps cut from it by eight down
to 1e-19 s, each with 101 iterations (1,313 for that time point; the same
with itl4 = 100). Three more copies show that the edge, not the node, is
the weak point:

- a breakpoint at 36.3430 µs, which makes the step stop short of the
  edge, moves the stop to the same edge one cycle later (37.1235 µs);
- trtol = 1000, which lets the steps grow over the edges, stops at
  4.31 µs, 9 ns after a fall of CLK, after only 29 rejected points;
- the clock generator alone with its phase loads (1 pF on P1, P2, P1B,
  P2B and 0.5 pF on P1D and P2D) runs all 144 cycles at these settings,
  with 279 accepted points a cycle (52 s).

No step size recovers because, as ngspice's source reads, it loads
OSDI devices (PSP103 and r3_cmc here) at the last Newton iterate, also
in the first iteration of a retried step, while its built-in models predict their voltages from
the accepted time points there. A retry therefore starts from the failed
solution, and PSP103 has no voltage limiting to bring it back. A long
step into a fast edge is the real fault, and every cut after it only
repeats the failure. The 2 ns limit keeps steps short enough that this
first failure does not happen, and reltol 1e-4 shortens the steps after
each sub-edge.

The ss_cold runs of 144 cycles, against the settings of today:

| Run | Settings and deck | Result | CPU (s) | Accepted a cycle | Rejected | Iterations | Mean level | Supply (µA) |
|---|---|---|---|---|---|---|---|---|
| today | the signoff deck unchanged: reltol 1e-4, 2 ns, rshunt 1e15 | through | 2,644 | 1,005 | 39,919 | 611,581 | 0.50016 | 128.20 |
| 1 | vntol 1e-5 | through | 1,177 | 303 | 14,682 | 275,040 | 0.50016 | 128.04 |
| 2 | 50 fF on P1, P1B, P1D, P2, P2B, P2D and 20 fF on P1DB and LAT | stopped at 94.936 µs | 989 to there | 315 (121.5 cycles) | 12,928 | 238,954 | | |
| 3 | breakpoints every 1 ns for 20 ns after each edge of CLK | through | 1,247 | 449 | 12,377 | 284,542 | 0.50016 | 128.16 |

Run 2 tried the phase lines' route from the clock generator to both
integrators, which the deck leaves out, as a realistic load. It passed
the edge of 36.34 µs but stopped at the same edge of cycle 122 (13.9 ns
after the fall of CLK), so wire load on the phases is not the mend. Run 3
is the mechanism's test rather than a mend: ten pulse sources put a
breakpoint at every nanosecond of the two 20 ns windows, so that no step
runs into a sub-edge, and the run got through with the same result as
run 1 and as CI (mean level 0.50016, 0.016 % FS). It is a shorter step
at the edges, so it is not proposed. Run 1 loosens only vntol, which
moves the step sequence at the edges, and it is one pass at one corner;
the design failure log shows how often a single pass was followed by a
stop elsewhere. Its copies at tt and ff_hot (same settings, +0.25 V) got
through as well: at tt 1,231 s, 43,975 accepted points, mean level
0.50000 and 199.29 µA, against 0.000 % FS and 199.4 µA in the CI run of
a256c34; at ff_hot 1,217 s, 44,638 points, mean level 0.50048 (0.048 %
FS against 0.064 % in CI, one step of the weighted mean apart) and
311.1 µA. That is three passes, not yet the five DC runs with model_dc,
cal_cosim and offset_cal, so the settings are left as they are until
those have run.

Runs to 40 µs at ss_cold that passed the stop of 36.34 µs: vntol 1e-5
(409 s, 15,607 accepted points), the phase-line loads (403 s, 16,219)
and the breakpoints (415 s, 23,162). At reltol 1e-3 a cycle costs about
8 CPU seconds at ss_cold, against 18.4 with today's settings, so the
ss_cold run would fall from 44 to about 20 minutes. No modelling
correction in the deck mends the stop, since no element is missing: the
fault would go with a simulator that restarts a failed step from the last
accepted point for OSDI devices, or with limiting in the MOS model,
neither of which the project controls. mod_dc keeps reltol 1e-4 and the
2 ns limit for now.

## CI

The CI run of commit 2370225 took 76.1 minutes on eight cores and 509 CPU
minutes (`/usr/bin/time` around `.ci/run`, fault runs included), against
102.5 minutes and 534 CPU minutes in the run of commit 6ded0cd. Its bench
minutes are in the README's results section: 491.4 in all, mod_dc 136.8
(40.2 the longest run, tt at +0.25 V: the fast run to its stop at 64.84 µs
and the rerun with the 2 ns limit), offset_cal 92.9 over its 60 samples,
cal_cosim 46.1 (22.9 and 23.0 CPU minutes, both samples through), model_dc
43.0 and the three loop benches 28.1 to 28.7 each. The spec stage took 69.0
minutes from its first run's start to its last run's end, and cal_cosim's
two runs ended it: signoff starts runs in the order of the rows that ask
for them, and the limits file lists cal_cosim's row after those of
offset_cal, mod_dc and model_dc, so they started about 43 minutes in. The four fault runs took 327 s, against 911 in the
run of 6ded0cd, since model_sndr no longer measures int1's DAC units. The
minutes are wall minutes of runs that shared eight cores with up to eight
others, so they equal CPU minutes only where each run had a core to
itself; the CPU figure of a bench alone is the cost page's measure (ota1_ac
at tt 7.5 against 12.6 CPU minutes, section The switched run stops once
settled). On the CI machine, the CI run of commit d94052c, which simulates
what 6ded0cd does, did not finish within CI's 120 minutes; its spec stage
took 6,589 s there against 5,121 s for that of 6ded0cd here.

## Outside CI

| Target | What | Cost |
|---|---|---|
| `make crossings` | each block's shortest bench at five crossings | 116 CPU minutes for the first run of all twelve benches |
| `make mismatch` | OTA1, comparator and OTA2 offsets, 20 samples at three corners | about 3 CPU minutes a sample of OTA1's bench at ss_cold and 2.3 of the comparators' |
| `make offset` | CI's offset_cal alone, 20 samples at three corners, for its per-sample page | about 1.5 CPU minutes a sample, 96.4 bench minutes in all |
| `make offset_cm` | offset_cal at ff_hot with the input common mode at 0.5 V and 0.7 V, 40 samples | about 1.5 CPU minutes a sample |
| `make flow` | the calibration logic through the OpenROAD flow | 1.4 minutes |
| `make dac_units` | int1's DAC unit weights at three corners, for model/dac_units.txt | 7.6 to 7.9 CPU minutes a corner (unit_cpu_s of its runs, beside seven other jobs) |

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

The switched run has since grown to 48 cycles, so that its levels move less
than 1 mV over the last two at ss_cold (design failure log). ota1_ac then
took 12.6 minutes at tt, against 6.0 with 24 cycles, and 13.9 at ss_cold
(signoff sim of ota1_ac, each beside one other run), and the other loop
benches grow alike. integ1_step now simulates 2.75 µs instead of 1.6 µs for
its settled reference and took 2.5 minutes at tt against 1.6 (signoff sim of
integ1_step beside one other run).

## Fast settings first, strict settings on a stop

mod_dc runs each 144-cycle run with reltol 1e-3, vntol 1e-5 and no step
limit first, and only a run that these settings stop is run again, with the
settings of the section Reruns of the DC runs (kawmod.moddc, which keeps the
stopped run's log apart and prints strict_rerun). model_dc's 64-cycle
transistor run takes the same deck. In `signoff sim signoff/kawmodulator.toml
mod_dc --corner tt,ss_cold,ff_hot -j 5` at the commit that made the change,
tt at 0 and +0.25 V, ss_cold at +0.25 V and ff_hot at 0 V got through with
the fast settings in about 20 minutes each (eight runs at once), with the
same figures as the CI run of a256c34 (dc_pos 0, 0.016 and 0.0641 % FS,
dc_zero 0.0321 % FS at tt against 0.016, one step of the weighted mean), and
ss_cold at 0 V stopped at 79.3 µs and was run again. The other runs of that
command were stopped to free the cores for the CI run. model_dc at the three
corners took 35.5 CPU minutes with no rerun (`signoff sim ... model_dc
--corner tt,ss_cold,ff_hot -j 3`), against 63.4 bench minutes in the CI run
of a256c34, with model_agreement 0.1111, 0.2222 and 0.1111 % FS.

## Reruns of the DC runs

In the CI run of commit 06d2c8e the fast settings stopped the same two of
mod_dc's five runs as in the run of 6ded0cd, tt at +0.25 V at 64.84 µs and
ss_cold at +0.25 V at 29.31 µs, and model_dc's transistor run at ss_cold at
29.31 µs. Their reruns then took reltol 1e-4, vntol 1e-5 and the 2 ns limit
(the settings of run 1 above) and got through, but with 146,340 and 145,153
time points, against 43,801 to 44,402 for the three fast runs that passed,
and the two runs took 72.7 and 65.6 wall minutes in all. On the deck as it
stands vntol 1e-5 does not shorten a run with the 2 ns limit: the strict
pair's reruns in the CI run of 6ded0cd took as long. From about the 48th
minute of that spec stage, six other simulations shared the machine, so its
later wall minutes are longer than CI's own.

The fast pair with the 2 ns limit, reltol 1e-3 and vntol 1e-5, ran all five
DC runs through: 84,945, 83,972 and 85,192 points at tt, ss_cold and ff_hot
at +0.25 V and 85,406 and 84,633 at tt at 0 and −0.25 V, in 28 to 30 wall
minutes each with five to nine runs on the eight cores (`signoff sim
signoff/kawmodulator.toml mod_dc --corner tt,ss_cold,ff_hot --at vin=0.25`
and `--corner tt --at vin=0,-0.25`, with the limit on the deck's tran line
in a scratch copy). The figures were those of CI within one step of the
weighted mean: dc_pos 0.0321, 0.0481 and 0.0481 % FS against 0.0321,
0.0481 and 0.0641, dc_zero and dc_neg 0.0481 as in CI, cm_start 24.07,
22.09 and 48.25 mV. kawmod.moddc now runs the deck with the fast pair and
no limit first, a stopped run again with the fast pair and the 2 ns limit,
and with the strict pair and the limit only where that stops as well; the
bench prints how many reruns a figure took (strict_rerun 0, 1 or 2), and
model_dc's transistor run takes the same steps. The fast runs that pass
cost about half as many points as the limited ones, so the ladder keeps
them first.

## Breakpoints after the clock edges

cal_cosim's sample 1 and the mismatch set's cmp_offset at ss_cold stopped
on the first steps after a rise of CLK with no node named (design failure
log). Ten sources that drive nothing now put a breakpoint at every
nanosecond of the 20 ns after each edge of CLK in both decks, run 3's
mechanism above. cal_cosim's two samples then ran through with the fast
pair in 28 and 27 CPU minutes, and with method=trap in its place in 22
and 20, on a machine loaded with eight to twelve runs for eight cores (the
CI decks of commit 6ded0cd by hand). Sample 2 took 20.2 bench minutes
without the breakpoints in that CI run, so they cost about a third more
time points; the decks keep gear, the project's method. The same sources
do not mend mod_dc's fast pair: its ss_cold run at +0.25 V stopped at
30.08 µs, 3.6 ns after a fall of CLK, on refp, and its tt run went through
in 29 CPU minutes, against 17 bench minutes for the tt run at 0 V without
them in that CI run, so mod_dc keeps its reruns. itl4 = 100 with the fast
pair stopped the ss_cold run at 29.31 µs, where the CI run stopped, and
method=trap stopped the tt run at 7.43 µs.

cal_cosim was then run again with `signoff sim signoff/kawmodulator.toml
cal_cosim --corner tt` at commit 06d2c8e, beside that commit's CI run, to
price trap against gear. With method=trap its two samples took 16.9 CPU
minutes each, and 14.1 and 14.2 with the breakpoints after the rises of CLK
alone, against 22.9 and 23.8 for gear in the CI run. Every run decided both
steps correctly, but trap put step 1's drift slope of sample 1 at −136.59
and −127.08 µV a cycle, against −146.58 with gear, whereas gear with the
breakpoints after the rises alone gave −146.53 (and +122.16 against
+122.11 for sample 2) in 22.9 and 22.2 CPU minutes. Trap's slopes move by 7
to 15 % with where the steps fall (+135.48 and +140.67 µV a cycle for
sample 2's step 1) and gear's by under 0.1 %, so the deck
keeps gear, with the breakpoints after both edges, which cost no more.

## int1's DAC units outside the model's run

model_sndr measured int1's DAC units on transistors at each corner (360 to
400 CPU seconds of a run of about nine minutes), and the fault run of
c2d_double runs model_sndr at three corners two at a time, which took 15
of the 15.2 minutes of the CI run's fault stage. The measurement is now
the bench dac_units, and the model takes the weights from
model/dac_units.txt, which `make dac_units` writes from that bench's runs
and which CI's dac_units checks at each corner (dac_units_model).

## The model under Verilator

The model's records now run as a Verilator build of the model and its
testbench, one build a run folder, where they ran under vvp. On this
machine the build takes about ten seconds and a record of 2^14 cycles
about 0.05 s, against about 1 s under vvp (one record each, timed by hand
under load). The model draws its noise from its own seeded generator
(xorshift64* through splitmix64, then Box-Muller), because `$dist_normal`
differs between the two simulators, so a unit test holds Icarus and
Verilator to the same record sample for sample. Icarus still runs the
benches that must see unknown values.

`signoff sim signoff/kawmodulator.toml model_sndr --corner tt` took 2.5 CPU
minutes at commit c029ee9 (150 s user time, model with parameters from the
schematic and the extracted core), nearly all of it in the parameter
benches, against 31.6 bench minutes for three corners in the CI run of
commit fea0262. The new noise draws move the figures by about their
scatter: sndr_peak 81.51 dB against 81.28, sndr_dac_mismatch 81.36 dB
against 81.18 and dc_tone −90.52 dBFS against −96.62 at tt. dc_tone is
the largest tone over the DC sweep, so it follows the noise sequence.

## The switched run stops once settled

The loop rig's switched run is now read every four cycles from the 16th,
and it stops at the first checkpoint where no level has moved more than the
drift bound (1 mV over two cycles) there and at the checkpoint before. A run
that never gets there goes on to the 48th cycle, as before, and the bench
prints tran_cycles. In cm_loops runs that printed every checkpoint to the
48th (`signoff sim signoff/kawmodulator.toml cm_loops` at each corner,
schematic with the core extracted), the run would stop at the 24th cycle at
tt and the 28th at ff_hot, where int1's virtual-ground common mode lay
1.4 mV and 0.7 mV from its level at the 48th and x1's common mode and
int1's CMFB voltage within 0.1 mV. ss_cold still runs all 48 cycles,
because its operating point comes from the transient fallback (design
failure log). The loop benches run this deck at every corner, so the
switched run's cycles over three corners fall from 144 to 100.

ota1_ac at tt then took 7.5 CPU minutes against 12.6 with 48 cycles, with
the same loop figures to the printed digit and ota1_ac_op 1.883 mV against
1.917 mV in the CI run of fea0262 (signoff sim of ota1_ac at tt beside
five other runs).
