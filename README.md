# kawmodulator

kawmodulator is a second-order, fully differential switched-capacitor
delta-sigma modulator for bridge and thermocouple channels, in IHP SG13G2
with sg13_lv devices only. It samples at 1.28 MHz with an oversampling
ratio of 64 (10 kHz band), takes a ±0.5 V differential input against a
0.5 V reference and gives a 4-level thermometer code every cycle. A small
resonator capacitor from the second integrator back to the first moves the
noise-transfer zeros into the band. It runs from 1.08 to 1.32 V over -40 to
105 °C.

```
 INP/INN ─1k─┐                 resonator Cg (x2 → int1, sign inverted)
             │      ┌─────────────────────────────────────────────┐
             ▼      ▼                                             │
        ┌──────────────┐ x1  ┌──────────────┐ x2  ┌───────────┐   │
        │ integ1       ├────►│ integ2       ├──┬─►│ quantizer ├───┴─► D[2:0]
        │ ota1, cmfb,  │     │ ota2, cmfb   │  │  │ 3 compar- │
        │ trimdac, Cs1 │     │ C2x, C2d     │  └─►│ ators,    │
        └──▲───────▲───┘     └──▲───────────┘     │ ladder    │
           │T[5:0] │ phases     │                  └───────────┘
      ┌────┴──┐ ┌──┴──────┐     │
      │ bias, │ │ clkgen  │─────┘◄── CLK 1.28 MHz
      │ VCM   │ └─────────┘          REFP/REFN 0.85/0.35 V from outside
      └───────┘
```

## Results

RESULTS_TABLE

## Build and test

Two commands set up and run everything on a machine with the tools below:

```
make          # netlists the leaf schematics into build/
make test     # unit tests of the measurement code (installs pytest)
```

`make signoff` then runs the sign-off of every configuration in
`signoff/`, which is what CI does (`.ci/run`). The project needs these
tools, which it does not contain: ngspice, xschem, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command of
this machine. Only a last line of SIGNOFF PASS from `signoff` is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | differential input, ±0.5 V full scale, common mode 0.6 V ± 0.1 V |
| REFP, REFN | in | reference, 0.85 and 0.35 V |
| CLK | in | 1.28 MHz clock, CLK high is phi1 |
| RST1, RST2 | in | reset of int1 and int2 (short across each pair, common modes kept) |
| CALM | in | calibration mode: input and both DACs parked, resonator off, trim shifted by half a step |
| T[5:0] | in | offset trim code, offset binary, mid code 100000 |
| D[2:0] | out | thermometer code, valid from 14 ns after the fall of CLK to the next fall; D1 is the middle comparator |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) |
| spice/ | integ1, integ2, quantizer and the top kawmod |
| benches/ | ngspice decks, one per bench |
| kawmod/ | Python measurement code used by the benches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | unit tests, planted faults (tests/faults) |
| doc/ | design review table, design failures, plots |
