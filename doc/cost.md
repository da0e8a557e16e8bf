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

The bench minutes of the CI run (92 minutes on eight cores, 460 CPU minutes, 402 of them in the five DC runs) are in the README's results section,
printed by `.ci/run` from the run folders (`python3 -m kawmod.cputime`).
They are wall minutes of single-threaded runs, so they equal CPU minutes
only where each run had a core to itself.

## Outside CI

| Target | What | Cost |
|---|---|---|
| `make crossings` | each block's shortest bench at five crossings | 116 CPU minutes for the first run of all twelve benches |
| `make mismatch` | OTA1, comparator and OTA2 offsets, 20 samples at three corners | about 3 CPU minutes a sample of OTA1's bench at ss_cold and 2.3 of the comparators' |

## Budget for the model, the calibration logic and the offset procedure

The next additions, at the cost per cycle of the DC run above (about 35
CPU seconds a cycle with reltol 1e-4 and a 2 ns step):

| Addition | Runs | Estimate (CPU minutes) |
|---|---|---|
| model_agreement: its own transistor record, 16 + 48 cycles | 3 corners | 110 |
| cal_cosim: int1, int2 and the middle comparator for about 164 cycles | 2 samples | 60 to 100 (no top-level ladder or int2 DAC edges, half the devices) |
| offset_cal: about 8 cycles of integ1 and operating points | 20 samples, 3 corners | 120 (OTA1's offset bench takes about 2 to 3 minutes for 12.5 cycles) |
| model parameter benches, model runs, logic tests, the flow | 3 corners | 20 |

With the five DC runs (402 minutes in the CI run) and the rest of that run (58) the whole
CI would come to about 790 CPU minutes, nearly four times the 200 that would land
on two cores within 120 minutes. The cost has to come from the transistor
runs: the solver failure that keeps the 2 ns limit, or fewer recorded
cycles where the triangular mean's truncation error allows (about 0.25 %
of full scale at 64 cycles against 0.06 % at 128). Until then the whole CI
fits only on the eight cores of this machine.
