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

Figures from the CI run of 2026-12-23 (`.ci/run` on a clean clone, commit 111d0f6), all from schematic simulation with estimated wire loads; no block is drawn yet. The noise figure is an estimate from `.noise` plus computed kT/C, as the specification asks.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_pos, error at +0.25 V (% FS) | ≤ 0.5 | 0.064 | 0.048 | 0.080 |
| dc_zero, error at 0 V (% FS) | ≤ 0.5 | 0.064 | | |
| dc_neg, error at −0.25 V (% FS) | ≤ 0.5 | 0.064 | | |
| supply_current (µA) | ≤ 350 | 174.5 | | |
| ota1_gain (dB) | ≥ 60 | 77.0 | 77.0 | 74.6 |
| ota1_ugb (MHz) | ≥ 10 | 32.8 | 25.5 | 43.8 |
| ota1_pm, lower of phi1 and phi2 (deg) | ≥ 55 | 80.9 | 85.6 | 77.1 |
| ota2_pm (deg) | ≥ 55 | 82.9 | 82.9 | 82.5 |
| cm1_pm (deg) | ≥ 45 | 90.6 | 91.0 | 90.3 |
| cm2_pm (deg) | ≥ 45 | 86.5 | 86.1 | 87.9 |
| settling, 0.1 % of a full-scale step (ns) | ≤ 340 | 121.6 | 175.4 | 79.7 |
| noise at 105 °C, estimate (µV) | ≤ 25 (stretch 18) | 23.28 | 23.27 | 23.44 |
| trim_range (mV) | ≥ 12 | 19.98 | 15.10 | 26.18 |
| bias_startup (µs) | ≤ 20 | 1.64 | 0.93 | 1.80 |
| resonator_g, g on transistors (ppm, own row) | 723 to 883 | 803.0 | 797.6 | 809.5 |
| ota1_tail_headroom (mV, own row) | ≥ 150 | 526.5 | 367.4 | 633.1 |
| cmp_decision (ns, own row) | ≤ 14 | 1.40 | 2.31 | 1.09 |

Every row above is met, and the planted fault (resonator capacitor connected straight instead of crossed) was caught by resonator_g. In that run the verdict was SIGNOFF FAIL for one reason only: the pending list still held the stretch row sndr_stretch, under which nothing fails because a stretch row gates nothing, and signoff asks for such a row to be removed. It has been removed since, and CI has not been run again after that change. The noise estimate misses the 18 µV stretch value (23.27 to 23.44 µV). The whole CI run took 58 minutes on the machine's cores (326 CPU minutes), mostly the five 144-cycle runs of the modulator.

## Drawn core

The first integrator's core, int1core, holds OTA1, its CMFB, the trim DAC,
the switches with their decoder and every capacitor of integ1. It is drawn
by `layout/int1core.tcl`, a Magic script that places the kit's own device
generators in rows and wires them on fixed tracks. `make` writes
`build/layout/int1core.gds` and extracts it (`signoff extract`), and
`kawmod.merge` joins the extracted netlist's parallel fingers (765
transistors into 264) for the benches, which simulate integ1 with this
core in place of its schematic. `signoff/int1core.toml` holds the core's
DRC, LVS and extraction with one step bench on the extracted netlist. The
30 MIM units sit in a common-centroid array inside a ring of dummies tied
to VSS, with the CMFB capacitors beside it. Cg is drawn next to its own
switches, because a femtofarad of wiring between its plates moves g by
several percent. The virtual grounds, top plates, outputs, folding nodes
and CMC keep two empty tracks from other wires and run between VSS
shields. `doc/int1core_png.py` draws the picture below.

In the CI run below, `signoff run signoff/int1core.toml` ends SIGNOFF
PASS: the core is DRC clean and matches its schematic, it covers
184,030 µm² (258.6 by 712.3 µm), Magic extracts 9.22 pF of wiring
capacitance, and the step bench on the extracted netlist gives 250.87 to
251.09 mV against 250 mV ideal at the three corners. A planted slip in the
script (one unit of the MIM pattern typed for the wrong side of Ci1) is caught by LVS.

![int1core](doc/int1core.png)

## Build and test

Two commands set up and run everything on a machine with the tools below:

```
make          # netlists the leaf schematics, draws and extracts the integ1 core, installs NumPy
make test     # unit tests of the measurement code (installs pytest)
```

`make signoff` then runs the sign-off of every configuration in
`signoff/`, which is what CI does (`.ci/run`, which calls both commands
above first and prints each bench's minutes and the pending list). The
project needs these tools, which it does not contain: ngspice, xschem,
Magic, Netgen, KLayout's Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off command of this
machine. Only a last line of SIGNOFF PASS from `signoff` is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

Two sweeps are too long for CI and are make targets whose results are
committed: `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature, process and passive ranges and
writes `doc/crossings.md`; `make mismatch` runs the offset benches of
OTA1, the comparators and OTA2 over 20 fixed-seed samples at three corners
and writes `doc/mismatch.md`.

The whole modulator runs 144 clock cycles on transistors for each DC
point, with reltol 1e-4 and a 2 ns step limit, because every looser
setting stopped on a too-small time step. `doc/cost.md` gives what each
part costs and the attempts to bring it down.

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
| spice/ | integ1, integ2, quantizer and the top kawmod, and int1core, the drawn part of integ1 |
| layout/ | the Magic script of the drawn core and its GDS fix-up |
| benches/ | ngspice decks, one per bench |
| kawmod/ | Python measurement code used by the benches |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | unit tests, planted faults (tests/faults) |
| doc/ | design review table, design failures, plots |
