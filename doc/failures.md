# Design failures

Each entry gives what was seen, the cause and the fix. Figures come from schematic runs.

## Floating resistor bodies in the leaf cells

The first integ1_step run at tt stopped with a singular matrix in the operating point. The rppd and rhigh devices in bias, ota1 and ota2 had their body on `sub!`, which xschem writes as a local node of each subcircuit, so every poly resistor hung on a floating well. The bodies are now tied to VSS in the schematics.

## Limits file taken for a configuration

`make signoff` and CI looped over every `signoff/*.toml`, which includes the locked limits file. It is not a configuration of its own, so both now skip `*.limits.toml`.

## DAC unit with its selection logic only

The second integ1_step run at tt failed its operating point with a singular matrix at the bottom plate of C2x. The dacunit schematic then held its selection logic but none of the transmission gates that connect the bottom plates, so every sampling capacitor floated at DC.
