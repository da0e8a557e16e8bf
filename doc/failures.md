# Design failures

Each entry gives what was seen, the cause and the fix. Figures come from schematic runs.

## Floating resistor bodies in the leaf cells

The first integ1_step run at tt stopped with a singular matrix in the operating point. The rppd and rhigh devices in bias, ota1 and ota2 had their body on `sub!`, which xschem writes as a local node of each subcircuit, so every poly resistor hung on a floating well. The bodies are now tied to VSS in the schematics.

## Limits file taken for a configuration

`make signoff` and CI looped over every `signoff/*.toml`, which includes the locked limits file. It is not a configuration of its own, so both now skip `*.limits.toml`.

## DAC unit with its selection logic only

The second integ1_step run at tt failed its operating point with a singular matrix at the bottom plate of C2x. The dacunit schematic then held its selection logic but none of the transmission gates that connect the bottom plates, so every sampling capacitor floated at DC.

## Virtual grounds and CMC left to the operating point

With the DAC units complete, integ1_step at tt gave a step of 211 mV against 250 mV and never settled to 0.1 %. The virtual grounds and the CMFB node CMC have no DC path, so their charge came from the operating point, which left both output common modes near 1.1 V and the OTA out of its range. The resets now also tie VGP and VGN to VCMI, both outputs to VCMO and CMC to VBC, which gives the CMFB capacitors their working charge. No output is tied to its own virtual ground, as before. The step became 239.8 mV and settled in 119.6 ns (integ1_step, tt, schematic).

## DAC bits changed while P2D was still high

The first resonator_g run read 16578 ppm. The bench changed the middle DAC bit 1 ns before the rise of CLK, while P2D was still high, so part of the DAC charge was lost and the DAC residue no longer cancelled in pairs. The bits and x2 now change 200 ns into phi1, and g reads 802.5 ppm at tt (schematic).
