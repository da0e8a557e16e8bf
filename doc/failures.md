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
