# Design failures

Each entry gives what was seen, the cause and the fix. Figures come from schematic runs.

## Floating resistor bodies in the leaf cells

The first integ1_step run at tt stopped with a singular matrix in the operating point. The rppd and rhigh devices in bias, ota1 and ota2 had their body on `sub!`, which xschem writes as a local node of each subcircuit, so every poly resistor hung on a floating well. The bodies are now tied to VSS in the schematics.

## Limits file taken for a configuration

`make signoff` and CI looped over every `signoff/*.toml`, which includes the locked limits file. It is not a configuration of its own, so both now skip `*.limits.toml`.

## DAC unit without its switches

The second integ1_step run at tt failed its operating point with a singular matrix at the bottom plate of C2x, and dacunit_sel found no edges. xschem could not find the tgate symbol from the dacunit schematic, because the kit's symbol path does not hold the project's folder, so all eight switches were left out of the netlist with only an "IS MISSING" note. The schematic now names the symbol as `xschem/tgate.sym`, which works because make runs from the project root.

## Virtual grounds and CMC left to the operating point

With the DAC units complete, integ1_step at tt gave a step of 211 mV against 250 mV and never settled to 0.1 %. The virtual grounds and the CMFB node CMC have no DC path, so their charge came from the operating point, which left both output common modes near 1.1 V and the OTA out of its range.

We first let the reset tie VGP and VGN to VCMI, both outputs to VCMO and CMC to VBC. The step became 239.8 mV and settled in 119.6 ns (integ1_step, tt, schematic), but a 16-cycle run of the whole modulator showed VCMO pulled down to 0.50 V during the reset, because each OTA's common-mode current went through the switches into the divider. Without the output switches, CMC held at VBC let the outputs run to 0.21 V within the reset cycle, since VBC is not exactly the balance point of the sinks. The reset now ties only the virtual grounds to VCMI, beside the two shorts across the pairs, and the CMFB keeps running through it. From a cold start the output common mode then comes down from the rail with a time constant of about five cycles and is within 30 mV of VCMO after 16 cycles (16-cycle run at tt, schematic), which the calibration's 32 settling cycles cover.

## DAC bits changed while P2D was still high

The first resonator_g run read 16578 ppm. The bench changed the middle DAC bit 1 ns before the rise of CLK, while P2D was still high, so part of the DAC charge was lost and the DAC residue no longer cancelled in pairs. The bits and x2 now change 200 ns into phi1, and g reads 802.5 ppm at tt (schematic).

## Trim bench voided by the output common mode

The first trim runs at ss_cold and ff_hot stopped on their own common-mode check. The bench holds CMC on a DC path that copies the CMFB's balance, which leaves the output common mode 15 to 19 mV off VCMO, and the check was as tight as 10 mV. It now stops only beyond 50 mV, as a guard against a gross failure, and prints the offset of the common mode.

## Gate leakage noise without a DC path

The first noise run read 40.6 µV of baseband noise. In the continuous-time deck the gate leakage noise of OTA1's input pair built up on the capacitors with nothing to bound it, which the switched circuit does not do. A noiseless bench resistor of 1/(fs·Cs1), 390.6 kΩ a side, now stands for the sampling branch, and the term fell to 18.6 µV at tt and 105 °C (schematic). For the same reason the loop gain read +73° at 10 Hz, so crossover and margin are read from 1 kHz up.

## OTA1 gain of 48 dB

The first OTA1 gave 48 to 49 dB inside int1 at tt against the 60 dB row. The sg13_lv NMOS cascode and sink have a gm/gds of only 25 to 45, and the sinks sat near triode at 0.19 V. Longer devices alone reached 57.4 dB. The NMOS cascodes are now regulated by small common-source boosters, and the sinks are 4 µm long, which gives 77.0 dB at tt and 74.6 dB at ff_hot (ota1_ac, schematic). The longer sinks also lowered the noise estimate from 27.0 to 23.3 µV at tt and 105 °C (noise bench, schematic).

## Loop benches

- With 1 TOhm closure resistors the AC operating point put the virtual grounds at 0.21 V, because leakage through the resistors was comparable to the switch leakage. The closure now uses 1 TH inductors.
- The Tian loop gain started at 45 to 90 degrees at 10 Hz and was refused by the sign check. Switch leakage at the virtual ground rolls off the feedback factor below about 100 Hz, so the sign and the crossing are now judged from the peak of |T|.
- The switched rig had no operating point at ss_cold, because the clock generator's latch did not converge at −40 °C. The rig sets `.nodeset` values for the clock levels at CLK low.
- The AC bench's common modes were 12.2 mV off the switched averages at tt, because the closure tied the virtual-ground common mode to the output common mode. The closure source now carries VCMI less the output common mode, which leaves 3.6 mV.
- int2's AC operating point collapsed at ff_hot when its Cc voltage was taken from a run with int2 held in reset. The bench now uses VCMO − VBC, the refresh value.

## Comparator thresholds at ss_cold

The outer comparators' thresholds were 4.4 mV off at ss_cold. x2 sat at 0.54 V while the ladder taps sat near 0.6 V, so the drains of the two preamp pairs' sources differed by 50 mV and their currents by 3 %. Wider and longer devices gave 1.8 to 25 mV. Each pair is now degenerated by a 100 kOhm rhigh resistor, and the error is 0.03 to 0.47 mV over the three corners (cmp_decide, schematic).

## DC run stopped early at ss_cold

With reltol loosened to 1e-3 to save CPU, mod_dc at ss_cold and +0.25 V stopped at 27.0 µs on a too-small timestep at REFP, just after a rise of P2D. ngspice went on through the control block, and `linearize` padded the record with zeros up to the stop time, so the post read an error of 143.75 % instead of failing. The deck now keeps the project's reltol of 1e-4, and it writes no record when the run ends before 112.4 µs, so the post fails as it must.

## Too-small timestep at REFP

With reltol back at 1e-4, mod_dc at tt and +0.25 V stopped at 4.3 µs on a too-small timestep at REFP, 0.3 ns after a fall of CLK, and a 16-cycle copy at ss_cold stopped at 5.47 µs, on a rise of CLK. REFP and REFN had carried no wire load, so their route over both DAC arrays to the ladder is now estimated at 200 fF each in the top level. That let the tt run pass 5 µs but not the ss_cold copy. Neither KLU nor a higher Newton iteration limit moved the stop by a picosecond. A 2 ns limit on the time step passed both (5 µs at tt, 16 cycles at ss_cold, schematic), so mod_dc now runs with it, at about 350 CPU seconds per 16 cycles at ss_cold.

## No operating point at ss_cold after the switch rework

Once the transmission gates lost their own inverters and the DAC decoders were shared, a 16-cycle slice of the modulator at ss_cold stopped in its operating point ("timestep too small" in the transient fallback), where the old netlist had converged. The operating point at full supply has to resolve the clock generator's latch and three SR latches at once, and at −40 °C it found no solution. The DC run now starts as the chip does: the supply, the reference and the input rise together from zero in 200 ns, the operating point is the trivial one with every node at zero, and the reset holds the first cycle. This also removed the bench-only CMFB start, so the CMFB capacitors start discharged and the 16 settling cycles are the real ones (slice at ss_cold and tt, schematic).

## Probe names lost in the extracted core

Once the benches simulated int1core from its extracted netlist, integ1_step stopped on a missing vector: the extracted core is flat, so OTA1's tail is the net `xota_tail` rather than `xota.tail`. The bench probes the flat name, with a comment beside it.

## Long transistors beyond the layout script's label search

After OTA1's sinks went to L = 8 µm, LVS of the drawn core found 10 NMOS and 10 nets more than the schematic, and VBC, FP and FN unmatched. The script found a device cell's source and drain columns from the generator's labels inside ±100 µm of the cell origin, and the 28-finger sink is about 236 µm wide, so its end columns were never found and their fingers got no wires. The search now follows the cell's own bounding box, and the core is DRC clean and matches (signoff run of the core's configuration).

## Core step bench at ss_cold after the OTA1 resize

With the resized OTA1, int1core_step gave 212.5 mV on the schematic and 218.5 mV on the extracted core at ss_cold against 237.5 mV. Both outputs sat at 1.04 V at 1.08 V supply: the bench-only CMFB start reached CMC through 1 GΩ only, and the operating point had put CMC at 0.30 V, below the sinks' balance point. The start aid now is 1 kΩ in the operating point and 1 GΩ in the transient, as in the integ1_rig benches, and the step is 249.9 mV at ss_cold (schematic, run by hand from the bench's folder).

## Comparator offset bench without an operating point at ss_cold

cmp_offset stopped in its operating point at ss_cold, where the clock generator's latch does not converge at −40 °C without hints. The bench now gives `.nodeset` levels of the clock generator at CLK high, which its clock source holds in the operating point.

## Too-small time step with looser solver settings

To bring the 144-cycle DC run down from about 50 CPU minutes, mod_dc was tried at tt and ss_cold, +0.25 V, with the drawn core extracted, under looser settings. Every one stopped on "timestep too small" a few nanoseconds after a clock edge, with ngspice naming REFP (once REFN) as the trouble node: reltol 1e-3 with trtol 20 and a 5 ns limit (0.79 µs at tt, 5.09 µs at ss_cold); reltol 1e-4 with KLU and no limit (24.2 µs at ss_cold); reltol 1e-3 with a 2 ns limit (73.8 µs at tt); reltol 1e-3, trtol 20 with abstol 1e-9, vntol 1e-4 and chgtol 1e-13 (3.91 and 2.75 µs; 7.43 and 10.6 µs with a 5 ns limit); trap at reltol 1e-3 (2.75 µs at ss_cold); reltol 1e-3, trtol 20 with 1 nF on REFP and REFN (16.0 and 16.8 µs) and also on INP and INN (10.9 and 0.10 µs). The stop moves with any change to the step sequence, so a short window that passes proves nothing. Three suspects were ruled out on a copy of the ss_cold deck: the park driver's series PMOS node, which capacitive coupling pumps 0.2 V above VDD (stop moved from 5.09 to 9.0 µs), 10 kΩ between the clock generator's delay inverters and their capacitors, whose nodes coupling drives 0.4 V beyond the rails (5.87 µs), and ideal resistors in place of every rppd and rhigh (11.3 µs). Only the kit-advised reltol 1e-4 with a 2 ns limit carried both corners through all 144 cycles (89 and 85 minutes of wall time on a machine loaded with about nine jobs for eight cores), and mod_dc keeps it. The 8 CPU-minute target for this run is missed.

## Loop bench without an operating point at ss_cold after the OTA1 resize

With OTA1's loads and sinks moved to long channels, ota1_ac at ss_cold timed out after 30 minutes: one of its AC decks (phi2 with the virtual grounds 0.12 V low) found no operating point, through gmin stepping, source stepping and the transient fallback alike. The bias cell had hints in no deck but the switched one, and its start-up loop trapped the solver; the OTA1 resize only moved the solver's path into it. The seed run now prints the bias cell's inner levels at the corner, and the loop decks start from them as `.nodeset`. The bench then ran at ss_cold in 259 s (schematic).

## Larger input pair without a unity crossing at ss_cold

For noise, OTA1's pair went from 192u/1u to 288u/1.5u, which gave 19.0 to 19.6 µV against 23.3 to 23.5 µV. Its gate capacitance on the virtual grounds then left the phi1 forward gain of ota1_ac at ss_cold at 1.14 or more up to 1 GHz, led by feedthrough through Ci1, so ota1_ugb had no figure there. The pair is back at 192u/1u beside the long-channel loads, which gives 20.3 to 21.1 µV and ota1_ugb 32.5 MHz at ss_cold (noise and ota1_ac, schematic).

## Clock generator without an operating point at ss_cold in two block benches

In the whole CI run after the switch rework, dacunit_sel and cmp_decide stopped in their operating points at ss_cold (gmin stepping, source stepping and the transient fallback all failed), where the clock generator's latch does not converge at −40 °C without hints. Both benches now give `.nodeset` levels of the clock generator for the clock level their operating point holds (CLK low for dacunit_sel, CLK high for cmp_decide's DC sweeps). Both then ran at tt, ss_cold and ff_hot with every row met (signoff sim of the two benches, after the CI run).

## Half-step shift in the wrong direction

The first calibration on the model ended one code below the nearest one: at 3.1 mV of OTA1 offset and 0.55 mV steps it stopped on code 25, where 26 was nearest. The search keeps a bit while the offset at the trial code is below zero, so it finds the highest code whose offset under CALM is still negative. The trim DAC's half cells moved the offset half a step up under CALM, which lowered that code by one and left a residual of half to one and a half steps. The cells now go to FN under CALM (to FP in normal mode, with the other half cell always on FN), in the schematic and in the drawn core, and the shift is −0.499 steps at tt (trim bench). The search then ends on the nearest code in every case of the calibration testbench. The own row trim_calm_shift had the old direction written into it and now asks for −0.6 to −0.4 steps.

## Loop benches on the schematic core

ota1_ac, ota2_ac and cm_loops are command benches, and their netlist holds only the cells that their configuration lists. int1core was not among them, so the benches took integ1's core from its schematic while the DC and step benches used the extracted one. With int1core listed, ota1_ac at tt gave 29.7 MHz instead of 42.2 MHz (the drawn core's wiring on the outputs) and a virtual-ground common mode 13.4 mV away from the switched run's, over the 10 mV of ota1_ac_op. The switched run's virtual grounds sit 14 mV below VCMI with the drawn core, so the AC closure now holds int1's virtual grounds at that run's phi2 average rather than at VCMI, and the distance is 1.7 mV (signoff sim of ota1_ac at tt, extracted core).

## Time step in the offset residual run

The residual run of the offset after calibration (integ1 in normal mode with the searched code) stopped on "timestep too small" 5.47 µs in, at a clock edge, with ngspice naming the CALM node, on one of 60 samples with reltol 1e-3 (tt sample 9) and on two with the project's reltol of 1e-4 (tt samples 3 and 7), both with a 20 ns step limit. The calibration-mode run of the same samples got through. With the DC run's 2 ns step limit as well, every one of the 60 samples got through, and the offset page holds all of them (make offset).

## Swing sweep without an operating point under tight tolerances

The first swing deck of the model's clipping set reltol 1e-7 and vntol 1e-10, to resolve the microvolts across the OTAs' inputs. Its operating point failed at tt through gmin stepping, source stepping and the transient fallback, with ngspice pointing at an rppd node of the bias cell. With the header's reltol 1e-4 the operating point converges at tt, ss_cold and ff_hot, and the incremental gain from the sweep is still smooth (OTA1 10,115 at zero output and 10,095 at 40 mV at tt), so the deck keeps the header's settings.

## Comparator offset beyond the calibration budget

make mismatch read 10 of the 50 comparator samples that ran at the ends of cmp_offset's ±18 mV ramp. The ramp was not short: the trip points spread with a sigma of 9.9 mV at tt and 10.8 mV at ss_cold, where ±17 mV over 180 trip points needs about 4 mV. A DC sweep of 40 preamps under the kit's mismatch at tt put 6.9 mV of it in the tails, 4.2 mV in the loads and 4.0 mV in the pairs, and the latch added about 5 mV behind a preamp gain of only 3. Each pair has a tail a side joined by its degeneration resistor, so a tail mismatch ΔI moves the trip point by ΔI·R/2, and the tails were 2u/2u against 100 kOhm. The tails are now 6u/6u, the degeneration 50 kOhm, the pairs 6u/1.5u (28 fF at each x2 input, as the loop benches assume), the loads 4u/4u with 3.2u/4u cross-coupled, and the latch's input and cross-coupled devices larger. At W/L = 1 the loads drop less, so the pairs' drains also leave triode at ss, 1.08 V, 105 °C, where a DC sweep of the high comparator's threshold error went from 8.4 to 0.3 mV. Over the 58 samples that ran, the trip points now spread with a sigma of 3.3 mV at tt, 4.2 mV at ss_cold and 3.1 mV at ff_hot (each of the three comparators counted, 2 mV ramp steps included), and the worst is 9.96 mV (ss_cold sample 6), so none is near the ramp's ends (make mismatch-bench, schematic).

The same make mismatch lost 10 samples to "timestep too small" in the clock generator at a rise of CLK. The bench had loosened reltol to 1e-3, and with the project's 1e-4 one of them (tt sample 2, old comparator) got through at twice the CPU time. Two of the 60 samples of the new comparator still stopped there at ss_cold (samples 14 and 15, nodes xclk.latb and xclk.a2, both at a rise of CLK). With breakpoints after each edge of CLK in the deck (cal_cosim's entry below), all 60 samples ran through, and the spread and the worst sample are those of the 58 above (make mismatch-bench MISMATCH_BENCH=cmp_offset MISMATCH_CORES=3, schematic).

## Loop rig unsettled at ss_cold

In the CI run of commit 4442b87 every model bench stopped at ss_cold: its noise deck, then built on the extracted core's loop rig, found x1's common mode 197 mV above VCMO at -40 °C and refused the corner. The rig's switched run was ten cycles long, and at ss_cold the switched CMFB loads pull VCMO up by about 80 mV, which the bias cell takes about 15 µs to bring back, so the run ended mid-recovery (out1 drifting 84 mV over two cycles). ota1_ac, ota2_ac and cm_loops had taken their ss_cold levels from the same point without a check. The switched run now lasts 24 cycles and reads the last two: x1's common mode ends 6.5 mV below VCMO at ss_cold, drifting 9 mV over two cycles, and 0.2 mV at tt and ff_hot (signoff sim of the four benches at the three corners, every row met). The model takes OTA1's noise and loop terms from OTA1's schematic deck again, which holds CMC where the CMFB settles.


## Model leak five times too large, comparators ideal and one record a point

The model took the integrator pole as 1 − (1 + a1 + g)/gain with the step unscaled, so with no input capacitor at all it would still leak 1/gain a cycle. Charge at a virtual ground of finite gain gives a pole of (1 + 1/gain)/(1 + (1 + a1 + g)/gain), about 1 − (a1 + g)/gain, and a step factor of 1/(1 + (1 + a1 + g)/gain), and likewise for int2 with c2x + c2d. The old form overstated int1's leak about five times and int2's 1.7 times. The comparators' thresholds were exactly 0 and ±vref/6, and they now come from the trip points of the three preamps on the ladder at the corner (model/cmp_trip.sp, −83.26, 0 and +83.26 mV at tt). int1's input is sampled on all three Cs1 units, so its gain is a1 times their mean. Each peak SNDR came from one 2^14 record and one noise seed, and one record scatters by 0.6 to 1 dB from seed to seed near the peak, so each point of the sweep now sums ten records and the three best points forty, with the standard error printed.

| Corner | sndr_peak before (one record) | sndr_peak after | Standard error after |
|---|---|---|---|
| tt | 80.91 dB at −3 dBFS | 81.28 dB at −2 dBFS | 0.12 dB |
| ss_cold | 81.93 dB | 81.99 dB at −2 dBFS | 0.11 dB |
| ff_hot | 80.55 dB | 80.45 dB | 0.10 dB |

Before: model_sndr in the CI run of commit a256c34. After: `signoff sim signoff/kawmodulator.toml model_sndr --corner X` at commit fa8dc11, model with parameters measured on the schematic and the extracted core. The changes move the peak by less than the old single record's scatter.

## kawmod_dwa through the flow

The first flow run of kawmod_dwa stopped in the power grid (PDN-0185), because the kit's TopMetal straps need a core about 54 µm wide, far more than 32 cells take. The configuration now gives the die and core area. OpenSTA then crashed (signal 11) when the slack of a path was read after `report_checks`, which frees the paths it searched, so the script reads the d-to-sel slack straight after `find_timing_paths`. `set_max_delay` from an input to an output counts both port delays on top of its own value, so the 5 ns budget is given by the input and output delays instead.

## Settling judged against its own end point

integ1_step took x1 just before P2 fell as the settled value, so an error still present at the end of phi2 could never count, and a slow tail (a doublet of a few hundred nanoseconds, say) would have read as settled. integ1_step_size, with its ±5 %, cannot see 0.1 % either. In this bench the rig's clock now stops after two periods, so the phi2 of the step lasts to the end of the run, about four normal phi2s, and x1 there is the settled reference. Up to the CLK rise that would end the normal phi2 the run is the normal one, so `kawmod.settle` times the settling against the reference on the same record and prints the error that is left at the end of the normal phi2 (end_error_pct). It refuses a reference that still moves by more than a tenth of the 0.1 % band over its last normal phi2. The figures barely moved, so OTA1 has no slow tail:

| Corner | Settling before (ns) | Settling now (ns) | Error at the end of phi2 (% of the step) | Reference drift (% of the step) |
|---|---|---|---|---|
| tt | 110.8 | 111.2 | −0.0006 | 0.00004 |
| ss_cold | 165.3 | 167.7 | 0.0016 | 0.00005 |
| ff_hot | 81.1 | 81.7 | −0.0017 | 0.00017 |

The step is 250.47, 250.38 and 250.88 mV against 250.46, 250.33 and 250.85 mV before (`signoff sim signoff/kawmodulator.toml integ1_step --corner tt`, likewise ss_cold and ff_hot, before on commit 542b8f5 and after the change, schematic with the core extracted). The bench now simulates 2.75 µs instead of 1.6 µs.

## Clock generator bench through the transient fallback

At ss_cold, clk_gen's operating point failed through gmin and source stepping and converged only in ngspice's transient fallback, which signoff notes because it can leave a latch undefined. The generator holds no state of its own while CLK stands still: CLK low keeps phase 1's NOR gate low and phase 2's high, CLK high the reverse, so on the chip it simply follows CLK as the supply comes up. The bench now starts that way, with VDD rising from zero in 50 ns while CLK is low, so the operating point is the one with every node at zero, and its measures count edges from 80 ns on. Every timing figure is the same as before to the printed digit at all three corners (window 376.04, 372.24 and 377.46 ns, non-overlap 8.846, 10.902 and 7.952 ns at tt, ss_cold and ff_hot), and no corner's log shows a stepping or the fallback (`signoff sim signoff/kawmodulator.toml clk_gen --corner tt`, likewise ss_cold and ff_hot, schematic).

integ1_step and resonator_g keep the note at ss_cold. There the clock generator does not trap the solver: with `.nodeset` levels for the clock generator at CLK low, alone or with the bias cell's levels from the loop seed run, integ1_step's operating point at ss_cold failed outright (the transient fallback then stopped on a too-small time step, ngspice run by hand on the bench's deck). A supply ramp would start VCMO from zero, which takes 21 µs at ss_cold (bias_vcm_settle), ahead of every step.

## Loop rig levels read while still drifting

The loop benches took their levels from the last two cycles of the rig's switched run, with nothing to bound how far those levels still moved. At ss_cold the 24-cycle run ended with x1's common mode moving 9.0 mV over two cycles, int1's CMFB voltage 8.7 mV and its virtual grounds 3.5 mV. The phi2 average of every other cycle of a 48-cycle run showed why. At ss_cold the operating point comes from ngspice's transient fallback, which leaves x1's common mode about 0.35 V high for the first cycles, and int1's virtual grounds, which have no DC path, then close only about a quarter of their remaining distance every two cycles (0.235 V at cycle 17, 0.264 V at cycle 47). A level therefore still lies about three times its last two-cycle drift from where it ends. `kawmod.loopbench` now fails the bench when any of the three levels moves more than 1 mV over the last two cycles, which keeps what is left under a third of ota1_ac_op's 10 mV, and every loop bench prints the largest drift as tran_drift_mv. The switched run now lasts 48 cycles.

ota1_ac_op also compared the virtual grounds' common mode in the AC decks with the switched run's, but the AC closure holds them at exactly that level, so that half of the row read 0 mV and could never fail. The row now compares only the output common mode, which the CMFB sets.

| Corner | Drift before (mV) | Drift now (mV) | ota1_ac_op before (mV) | ota1_ac_op now (mV) |
|---|---|---|---|---|
| tt | 0.477 | 0.003 | 1.883 | 1.917 |
| ss_cold | 9.0 | 0.368 | 0.818 | 1.62 |

The figures before come from `signoff sim signoff/kawmodulator.toml ota1_ac --corner tt` on commit 542b8f5, the ss_cold drift from the cycles 21 and 23 of the 48-cycle run (whose first 24 cycles are the old run) and ota1_ac_op at ss_cold from the CI run of commit a256c34. The figures now come from the same command at tt and ss_cold after the change (schematic, core extracted). At tt, cm_loops gave 90.99 and 86.86 degrees (90.98 and 86.86 in that CI run), ota2_ac 83.17 degrees (83.17) and noise 19.39 µV at 105 °C (19.39), with drifts of 0.003 mV and, for noise at 105 °C, 0.011 mV. At ff_hot, ota1_ac gave a drift of 0.023 mV and ota1_ac_op 2.271 mV (2.233 in that CI run), and noise at ss_cold and 105 °C gave 19.29 µV (19.29) with 0.010 mV. ota1_ac took 12.6 minutes at tt against 6.0 before, and 13.9 at ss_cold, each beside one other run.

## Modulator slice with the rotation cells stopped on refp

With kawmod_dwa's routed cells and their three inverters between the quantizer and both DACs (a trial of spice/kawmod.sp with pins DWA_EN and RST_N, not on main), a 12-cycle mod_dc slice at tt and +0.25 V stopped at 3.917 µs on "timestep too small, trouble with node refp" (step 2.5e-21 s), at the fall of the clock generator's F2, with no select or switch enable moving. The same slice with DWA_EN low ran through, and so did the slice with RST_N released one cycle later, with the same codes as the slice without the cells (levels 1, 1, −1, 1, 1, 3, −1, 3, 3, 1, −1, 3 in thirds) and a supply of 197.0 against 196.7 µA. refp is the node on which the whole 144-cycle run at ss_cold stops without the step limit, so the stop is taken for the same solver failure at the reference, not for a fault of the cells. The cells also cost 45 to 47 % more CPU time in the slice (309 to 364 CPU-s against 206 to 250, 1,060 to 1,080 accepted points a cycle against 1,026), mostly in matrix load, since they add about 700 equations to 2,520. They stay out of the modulator runs until the refp failure is mended and their cost is paid for (12-cycle slices run by hand from signoff's mod_dc deck, reltol 1e-4, 2 ns step limit, one thread).

## Clock hints on nets that do not exist

The loop rig's switched run gave ngspice `.nodeset` levels for the clock generator as `xrig.xclk.p1`, `xrig.xclk.p1d`, `xrig.xclk.p2` and `xrig.xclk.p2d`, but those are the generator's ports, so its nets are the rig's `p1`, `p1d`, `p2` and `p2d` (the rig passes P1, P2 and P2D out and keeps p1d inside). ngspice dropped the four hints with a warning and the run went on with the other five. `kawmod.loopbench` now builds the hints from the generator's port list and the nets on its ports, for the rig and for cal_cosim's deck alike, and fails a run whose log shows a hint dropped for a missing node. At ss_cold the operating point still comes only through the transient fallback, and cm_loops gave 91.55 and 86.47 degrees with a drift of 0.385 mV over the last two cycles (`signoff sim signoff/kawmodulator.toml cm_loops --corner ss_cold` after the change, schematic with the core extracted).

## Offset left after calibration below the model's prediction

The offset left after calibration, less what the model predicted for the trim's quantisation at the code found, was negative on 59 of 60 samples (mean −0.207 mV, sigma 0.148 mV, make offset at commit a2f57f0, schematic with the core extracted), and it grew towards the lower codes: about −0.52 mV at code 30, −0.35 at 31, −0.16 at 32 and −0.10 at 33. Runs by hand of the residual deck at tt without mismatch (from `signoff sim signoff/kawmodulator.toml offset_cal --corner tt --samples 0`) split it into three parts.

- The units held fixed. The residual run kept unit 1 high and unit 3 low, with unit 2 toggling. The drawn core's units are not quite alike (the extracted top-to-bottom plate parasitic of unit 3's N side is 0.84 fF larger than unit 1's), so the fixed pattern read −0.162 mV at code 32, the pattern with units 1 and 3 swapped read +0.130 mV, and the pattern that the rotation gives a zero input (unit 1 high in one cycle, units 2 and 3 in the next) read −0.017 mV. Every unit is high once and low once in two cycles of that pattern, so static unit mismatch cancels. The residual run took that pattern for a while, which hid the units' difference that kawmod's unshuffled DAC shows in conversion; it now runs kawmod's own pattern again (Drawn DAC units of int1 unequal, below).
- The weights of the search. The operating-point deck took each trim bit alone from code 0, and those weights summed to a step of 0.36 mV from code 31 to 32, where the same circuit makes 0.52 mV. Every code below 32 was therefore predicted 0.18 mV too high, and the model's search, which uses the same weights, chose its codes on that basis. The deck now measures each weight as the step that its bit makes about code 32 (bits 0 to 4 set on top of 32, bit 5 from 31 to 32).
- A gain. Over codes 26 to 38 the switched run steps 0.567 mV a code, against 0.521 mV from the operating points near code 32. The switched run reads the offset at the input of the integrator, and the operating points read it at OTA1's input, so part of this is charge that the offset moves through capacitance at the virtual grounds besides Cs1; no run has separated it yet. It is symmetric about code 32, so it adds little to the mean.

After both changes, `make offset` (the command on the offset page, schematic with the core extracted) gives a mean of −0.015 mV and a sigma of 0.054 mV over the 60 samples, 37 of them negative, and the worst offset left is 0.491 mV at tt against 0.762 mV before. At ff_hot the mean is still −0.059 mV, which fits the gain term, since most codes found there are 31 and 32.

## Loop rig's operating point at ss_cold (open)

At ss_cold the loop rig's switched run still reaches its operating point only through ngspice's transient fallback. Dynamic gmin stepping stalls, true gmin stepping stops on a singular matrix at the internal node of the bias cell's rhigh resistor xrd2, and source stepping stalls at half the supply. The fallback drops every `.ic`, so x1 starts at 0.70 and 0.66 V, int1's virtual grounds at 0.67 V and its CMFB voltage at 0.18 V, and the run needs all 48 cycles to settle, where tt and ff_hot settle in 24 and 28. The singular resistor node is a symptom: it appears once gmin stepping has already driven the divider far from its levels. Decks that stop after the operating point (the ss_cold deck of `signoff sim signoff/kawmodulator.toml cm_loops`, with `.tran 0.5n 1n` in place of the run, so that the `.ic` clamps apply) showed the following.

- The operating point converges with int1 taken out, with int2 taken out, and with the clamps on x1 dropped, but not with int1's output clamps and int2 in the same deck.
- With the clamps on x1 dropped, x1 settles at 0.97 V, because OTA1 with its trim at the rig's code puts x1 at VCMO only when its CMFB voltage lies 3.6 mV above the seed run's VBC1 (0.3288 V against 0.3252 V). Clamping the CMFB voltage at that balance did not help, with or without the clamps on x1.
- `.nodeset` levels on the trim DAC's bias loop, and a common-mode loop acting only at the start in place of the clamps, did not help either.
- Dropping the clamps on x1 in the whole run made the operating point converge at every corner, without the fallback, but the levels then moved 11 to 18 mV over two cycles at the 16th cycle at all three corners, against 0.6 to 2.3 mV at tt and ff_hot with the clamps, because x1 starts near the supply. The clamps therefore stay.

No link between the two integrators at DC has been found besides the bias cell's currents, VCMO and VCMI, which int2's reset switches hold at its clamped virtual grounds. The run at ss_cold keeps its 48 cycles until the cause is found.

## Clock hints on the generator's ports in four benches

cmp_decide, cmp_offset, dacunit_sel and dwa_sel gave their clock generator's `.nodeset` levels as `xclk.p1`, `xclk.p1d`, `xclk.p2` and `xclk.p2d`, the same slip as the loop rig's: those are the generator's ports, which have no inner nodes of that name, so ngspice dropped the four hints with only a warning and kept the other five. The hints now go on the nets that the ports drive in each deck, and a unit test refuses any bench hint on `xclk.` that is not one of the generator's inner nets. At tt and ss_cold the three of them that the sign-off runs reached their operating points by dynamic gmin stepping, with no hint dropped, and every row moved by at most the last printed digit (cmp_decision 2.594 and 3.356 ns against 2.592 and 3.351 ns in the CI run of fea0262; `signoff sim signoff/kawmodulator.toml cmp_decide dacunit_sel dwa_sel --corner ss_cold,tt`, schematic). cmp_offset runs only in the mismatch set and was not rerun.

## OTA2 offset over its row

OTA2's input-referred offset spread with a sigma of 0.515, 0.540 and 0.461 mV at tt, ss_cold and ff_hot over 20 samples, against the 0.5 mV of ota2_offset (make mismatch, schematic). We ran the bench's operating point by hand at ss_cold for 100 seeds, each time with the kit's mismatch left on in one group of OTA2's devices and switched off (`mm_ok=0`) in every other device of the deck (ngspice on the deck that signoff sim wrote, schematic).

| Devices with mismatch | Sigma (mV) |
|---|---|
| all | 0.524 |
| sinks MN1A, MN1B, MN2A, MN2B | 0.418 |
| MN1A and MN2A alone (gates on VBC) | 0.287 |
| MN1B and MN2B alone (gates on CMC) | 0.193 |
| pair MP1, MP2 | 0.244 |
| top sources MP5, MP6 | 0.156 |
| cascodes MP7, MP8, MN3, MN4 | 0.049 |
| every other device (bias branches, bias cell) | 0 |

The sinks carried two thirds of the variance. At ss_cold each side's sinks have the same gm as a pair device (104 against 105 µS in the operating point of sample 1), since they carry twice its current at half its gm/Id, and the kit's NMOS threshold mismatch is 3.9 mV·µm against 2.2 mV·µm for the PMOS.

MN1A and MN2A are now 24u/20u in place of 12u/10u, four times the area at the same W/L, and the replica MNBC that sets VBC went from 6u/10u to 12u/20u with them. With the replica left at 10u, the 20u sinks drew more than three times its current at VBC, and the bench's output common mode sat 23 to 38 mV below VCMO on average. MN1B and MN2B keep 6u/10u because their gates are the CMFB node CMC, where more gate capacitance would shrink the share of an output step that Cc passes on. The pair and the top sources are unchanged.

| Corner | Sigma before (mV) | Sigma now (mV) | Output common mode before (mV) | Output common mode now (mV) |
|---|---|---|---|---|
| tt | 0.515 | 0.424 | -3.1 | 4.6 |
| ss_cold | 0.540 | 0.434 | -0.3 | 10.1 |
| ff_hot | 0.461 | 0.391 | -6.4 | -2.6 |

The output common mode is the bench's mean over the 20 samples. Both columns come from `signoff sim signoff/mismatch/mismatch.toml ota2_offset --corner tt,ss_cold,ff_hot -j 3` on the schematic before and after the change, and the run after it is the one on the mismatch page. The same split by hand over 100 seeds at ss_cold now gives 0.452 mV with every device drawn and 0.297 mV from the sinks alone, so the 20 samples of the row read about 4 % below the wider estimate.

The larger sinks moved resonator_g's operating point at ss_cold, which ngspice reaches only through its transient fallback. The fallback left int1's VBC at -0.92 V, x1 was still drifting when it was read, and g read 59440 ppm. The bench now gives ngspice a `.nodeset` of 0.3 V on that node, and g reads 840.9, 833.9 and 847.7 ppm at tt, ss_cold and ff_hot (840.9, 833.7 and 847.6 in the CI run of commit fea0262). integ1_step at ss_cold, which reaches its operating point the same way, needed no hint and gave 167.7 ns, 250.4 mV and 373.0 mV of tail headroom (167.7, 250.4 and 372.9 in that CI run, `signoff sim signoff/kawmodulator.toml integ1_step --corner ss_cold`, schematic with the core extracted). In ota2_ac the phase margin is 82.99, 83.04 and 81.55 degrees (83.17, 83.21 and 82.82 in that CI run), the DC gain 57.2, 58.3 and 51.7 dB and the unity-gain frequency 24.4, 19.6 and 28.7 MHz (`signoff sim signoff/kawmodulator.toml ota2_ac resonator_g --corner tt,ss_cold,ff_hot -j 3`, then resonator_g alone after the hint, schematic with the core extracted). The same ota2_ac run on the old schematic gave 57.1 and 51.5 dB and 24.4 and 29.7 MHz at tt and ff_hot. The phase 1 unity-gain frequency at ff_hot fell from 59.2 to 47.9 MHz and the phase margin there by 1.3 degrees, most likely through the larger sinks' capacitance at the folding nodes.

## Strict rerun inside the DC deck voided by its own log

mod_dc ran each 144-cycle run with the fast solver settings and, where they stopped, ran it again with the strict ones in the same ngspice session. In the CI run of commit 1778fea the fast settings stopped two of the five runs (ff_hot at +0.25 V at 1.17 µs and tt at −0.25 V at 9.78 µs, both on "timestep too small" at refp) and model_dc's transistor run at ff_hot. Each strict run reached its end, but the stopped run's message stood in the same log, and signoff voids a deck run whose log holds an ngspice error (model_dc's own log check did the same), so dc_pos, dc_neg, cm_start and model_agreement read no figure there and the sign-off failed. In the CI run of fea0262 no fast run had stopped, so the path had never run under signoff. mod_dc is now a command, `kawmod.moddc`, which runs the deck with the fast settings and, where they stop, keeps that log as mod_dc_fast.log and runs a copy with reltol 1e-4, vntol 1e-6 and a 2 ns limit, as offset_cal and cal_cosim already do. It prints strict_rerun, and model_dc's transistor run goes through the same function.

After the change, `signoff sim signoff/kawmodulator.toml mod_dc --corner tt --at vin=0` took the fast path (strict_rerun 0) and gave the CI run's figures to the last digit (198.9478 µA, 0.016 % FS, cm_start 24.84 mV, 22.4 CPU minutes), and `signoff sim signoff/kawmodulator.toml model_dc --corner ff_hot` stopped with the fast settings, ran the strict copy (transistor_strict_rerun 1) and gave model_agreement 0.1111 % FS, met (26.9 minutes; schematic with the core extracted). `signoff sim signoff/kawmodulator.toml mod_dc --corner ff_hot --at vin=0.25` stopped with the fast settings again and ran the strict copy (strict_rerun 1), and signoff judged its figures: dc_pos 0.0641 % FS, cm_start 51.69 mV and 310.9 µA, the same as the CI run's strict records read by hand. No whole CI run has been made with the command yet.

## Loop benches' operating point at ss_cold on the repaired core

In the CI run of commit 40d46d9, ota1_ac, ota2_ac and cm_loops did not finish at ss_cold within signoff's 30 minutes. Their switched runs ended as before, but the AC deck's first operating point failed: dynamic gmin stepping gave up, true gmin stepping stopped on a singular matrix at the internal node of the bias cell's resistor xrd2, source stepping gave up, and every node of the transient fallback read NaN, so each AC sweep after it ran on NaN until the time-out. The extracted core has the same devices and connections as before the DAC unit repair and reaches the same operating point once found: the same deck with the core before the repair converged by dynamic gmin stepping, and with the repaired core and hints at that solution it gave x1 at 0.52123 V on both. Only the hints on the bias cell were given, so every OTA node started from zero and the path of gmin stepping depended on the order of the extracted devices. The rig decks now also hint int1's outputs, virtual grounds and CMFB node at the switched run's phi2 levels, and int2's at VCMO, VCMI and its Cc level, and the loop and noise benches fail a log in which ngspice dropped a hint. At ss_cold all three then reached the operating point by dynamic gmin stepping: OTA1 79.51 dB, 23.37 MHz and 85.07 degrees, ota1_ac_op 1.552 mV, OTA2 83.05 degrees, CMFB loops 91.52 and 87.15 degrees (`signoff sim signoff/kawmodulator.toml ota1_ac --corner ss_cold`, likewise ota2_ac and cm_loops, schematic with the core extracted).

## cal_cosim stopped at a rise of CLK on the repaired core

In the CI run of commit 40d46d9, cal_cosim's tt sample 1 stopped on a too-small time step with both pairs of settings: the fast pair at 67.19 µs (the 86th rise of CLK) and the strict pair at 101.56 µs (the 130th), each time on the first steps after the breakpoint of the rise, before CLK had moved by a millivolt, and with no node or device named ("cause unrecorded"). Sample 2 ran through. The stop repeated by hand and in the CI run of commit 6ded0cd. The mismatch set's cmp_offset stops the same way at ss_cold (samples 14 and 15 at the 32nd and 21st rise), and there it reproduces in under a minute. Three changes carried cmp_offset's samples past the stop: `method=trap` in place of gear, the kit's models with the gate current switched off (swigate = 0 in a scratch copy outside the project), and a clock source with tanh edges, which sets no breakpoints. None of them is a mend: trap with the fast pair stopped cal_cosim's sample 1 at the 121st rise on refp, the models are the kit's, and the clock source is the bench's edge of 1 ns.

What mends it is where the steps fall after an edge. Ten sources that drive nothing place a breakpoint every nanosecond for 20 ns after each edge of CLK, so the steps that carry the clock generator and the latches through their edges stay within 1 ns, with the project's gear and the fast pair. cal_cosim's sample 1 then ran to its end with wrong_bits 0 (slopes −146.58 and +2144.25 µV a cycle, against −150.01 and +2140.80 with trap and the strict pair), as did sample 2 (+122.11 and −2172.11 µV against +121.65 and −2172.48 without the breakpoints), in 28 and 27 CPU minutes on a loaded machine, and cmp_offset's samples 14 and 15 at ss_cold ran through with offsets within 0.1 µV of trap's (the CI decks of commit 6ded0cd and the mismatch set's decks, run by hand). cal_cosim.sp and cmp_offset.sp hold the sources. The same sources do not carry mod_dc's fast pair: its ss_cold run at +0.25 V still stopped at 30.08 µs on refp, 3.6 ns after a fall of CLK, and its tt run went through in 29 CPU minutes against 17 bench minutes for the fast tt run at 0 V without them in the CI run of commit 6ded0cd, so mod_dc keeps its reruns. `signoff sim signoff/kawmodulator.toml cal_cosim --corner tt` with the sources in the deck gave wrong_bits 0 on both samples with the fast pair (29 and 30 CPU minutes beside seven other runs).

## Drawn DAC units of int1 unequal

With int1's DAC units weighted as measured on the drawn core and driven unshuffled, as kawmod drives them, the model's peak SNDR was 76.89, 77.67 and 75.97 dB at tt, ss_cold and ff_hot (`signoff sim signoff/kawmodulator.toml model_sndr --corner tt,ss_cold,ff_hot` at commit d5f8946, core extracted). The units weighed +0.002, −0.094 and +0.093 % against their mean at tt, and the largest deviation was 0.094, 0.086 and 0.104 % at the three corners, twice the kit's MIM matching for one unit and the same on every die. Until then the model had taken the units as equal, and the residual run of offset_cal had used the rotation's pattern, which cancels the difference.

Only couplings from a unit's bottom plates to the switched top-plate nets TP and TN move charge into Ci1. OTA1 holds the virtual grounds in both phases, so the charge that a coupling to them takes at one phase edge comes back at the next. In the extracted netlist unit 2's P bottom plate coupled 1.56 fF to TN against 0.20 and 0.09 fF for the other units, since its Metal3 track in the array's channel ran 53 µm beside TN's track, and unit 3's N bottom plate coupled 12.02 fF to its own TN against 11.18 and 11.27 fF, through a 100 µm track beside it. Each unit's effective weight is C(BP,TP) + C(BN,TN) − C(BP,TN) − C(BN,TP) on top of its MIM pair, and these sums gave +0.008, −0.092 and +0.084 %, close to the transistor figures.

The first repair took each bottom plate straight up from its unit on a spine of its own, with no track in the channel. Unit 3's N spine then ran through Cg beside its switches, and LVS found the two nets shorted. The repair that stands keeps the tracks but orders the channel: TP and TN come first and run over the whole array, so that every bottom-plate stub crosses each of them once, a VSS track follows, and the bottom plates' tracks lie beyond it. Their spines stay off the top-plate tracks of the rows that they pass and keep 20 µm from the top-plate spines (at 8 µm unit 1's P spine still took 0.09 fF more from TN than the other units' spines). That brought the extracted sums within 0.15 fF, and the rest was each unit's top-plate tab coupling about 0.09 fF to the bottom plate of the unit to its right, so that a unit's weight depended on its neighbour's side. A VSS strip in Metal5 now runs down every gap between the array's columns. Drawn 0.45 µm from the plates, it broke M5.f, which asks 0.6 µm beside a plate wider than 5 µm, and it now keeps that distance. The extracted sums then agree within 0.066 fF, and the transistor runs give −0.0031, +0.0007 and +0.0025 % at tt and at most 0.0050 % at ff_hot, with a peak SNDR of 81.45, 82.11 and 80.52 dB (same command at commit c770de2).

## Offset at the ends of the input common mode after the DAC unit repair (open)

After the repair of the DAC units, `make offset_cm` (ff_hot, input common mode 0.5 and 0.7 V, 20 samples each, schematic with the drawn core extracted) gives 0.669 mV at worst, against 0.374 mV on the page before, where the residual run still used the rotation's pattern. What is left besides the trim's quantisation has a mean of +0.162 mV at 0.5 V and −0.210 mV at 0.7 V, so it follows the input common mode. Without mismatch (`signoff sim signoff/kawmodulator.toml offset_cal --corner ff_hot --at input_cm=0.5,0.7 --samples 0`) it reads +0.195 and −0.170 mV on the repaired core, and −0.242 and −0.249 mV on the core before the repair with kawmod's pattern, so the repair brought the offset at 0.6 V near zero but made it follow the common mode. The same runs with the rotation's pattern on the repaired core (four mismatch samples) show the same slope, so it comes from the layout, not from the pattern. The largest change in the top plates' couplings to fixed nodes is TN's 5.4 fF more to VSS from the VSS track that now follows it, which a charge balance of the top plates makes worth about 0.1 mV per fF over the range; a copy without that track next to TN moved the slope by only a fifth, so that is not the whole cause. The row offset_cal, at 0.6 V, is met with 0.395 mV at worst, and the ends of the range stay within the 1 mV limit.

