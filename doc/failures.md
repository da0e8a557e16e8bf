# Design failures

Each entry gives what was seen, the cause and the fix. Figures come from schematic runs.

## Floating resistor bodies in the leaf cells

The first integ1_step run at tt stopped with a singular matrix in the operating point. The rppd and rhigh devices in bias, ota1 and ota2 had their body on `sub!`, which xschem writes as a local node of each subcircuit, so every poly resistor hung on a floating well. The bodies are now tied to VSS in the schematics.

## Limits file taken for a configuration

`make signoff` and CI looped over every `signoff/*.toml`, which includes the locked limits file. It is not a configuration of its own, so both now skip `*.limits.toml`.

## DAC unit with its selection logic only

The second integ1_step run at tt failed its operating point with a singular matrix at the bottom plate of C2x. The dacunit schematic then held its selection logic but none of the transmission gates that connect the bottom plates, so every sampling capacitor floated at DC.

## Virtual grounds and CMC left to the operating point

With the DAC units complete, integ1_step at tt gave a step of 211 mV against 250 mV and never settled to 0.1 %. The virtual grounds and the CMFB node CMC have no DC path, so their charge came from the operating point, which left both output common modes near 1.1 V and the OTA out of its range.

We first let the reset tie VGP and VGN to VCMI, both outputs to VCMO and CMC to VBC. The step became 239.8 mV and settled in 119.6 ns (integ1_step, tt, schematic), but a 16-cycle run of the whole modulator showed VCMO pulled down to 0.50 V during the reset, because each OTA's common-mode current went through the switches into the divider. Without the output switches, CMC held at VBC let the outputs run to 0.21 V within the reset cycle, since VBC is not exactly the balance point of the sinks. The reset now ties only the virtual grounds to VCMI, beside the two shorts across the pairs, and the CMFB keeps running through it. From a cold start the output common mode then comes down from the rail with a time constant of about five cycles and is within 30 mV of VCMO after 16 cycles (16-cycle run at tt, schematic), which the calibration's 32 settling cycles cover.

## DAC bits changed while P2D was still high

The first resonator_g run read 16578 ppm. The bench changed the middle DAC bit 1 ns before the rise of CLK, while P2D was still high, so part of the DAC charge was lost and the DAC residue no longer cancelled in pairs. The bits and x2 now change 200 ns into phi1, and g reads 802.5 ppm at tt (schematic).

## Trim bench voided by the output common mode

The first trim runs at ss_cold and ff_hot stopped on their own common-mode check. The bench holds CMC on a DC path that copies the CMFB's balance, which leaves the output common mode 15 to 19 mV off VCMO, and the check was as tight as 10 mV. It now stops only beyond 50 mV, as a guard against a gross failure, and prints the offset of the common mode.

## Gate leakage noise without a DC path

The first noise run read 40.6 µV of baseband noise. In the continuous-time deck the gate leakage noise of OTA1's input pair built up on the capacitors with nothing to bound it, which the switched circuit does not do. A noiseless bench resistor of 1/(fs·Cs1), 390.6 kΩ a side, now stands for the sampling branch, and the term fell to 18.6 µV at tt and 105 °C (schematic). For the same reason the loop gain read +73° at 10 Hz, so crossover and margin are read from 1 kHz up.
