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

The same make mismatch lost 10 samples to "timestep too small" in the clock generator at a rise of CLK. The bench had loosened reltol to 1e-3, and with the project's 1e-4 one of them (tt sample 2, old comparator) got through at twice the CPU time. Two of the 60 samples of the new comparator still stopped there at ss_cold (samples 14 and 15, nodes xclk.latb and xclk.a2, both at a rise of CLK).

## Loop rig unsettled at ss_cold

In the CI run of commit 4442b87 every model bench stopped at ss_cold: its noise deck, then built on the extracted core's loop rig, found x1's common mode 197 mV above VCMO at -40 °C and refused the corner. The rig's switched run was ten cycles long, and at ss_cold the switched CMFB loads pull VCMO up by about 80 mV, which the bias cell takes about 15 µs to bring back, so the run ended mid-recovery (out1 drifting 84 mV over two cycles). ota1_ac, ota2_ac and cm_loops had taken their ss_cold levels from the same point without a check. The switched run now lasts 24 cycles and reads the last two: x1's common mode ends 6.5 mV below VCMO at ss_cold, drifting 9 mV over two cycles, and 0.2 mV at tt and ff_hot (signoff sim of the four benches at the three corners, every row met). The model takes OTA1's noise and loop terms from OTA1's schematic deck again, which holds CMC where the CMFB settles.

