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

Figures from the CI run of 2026-12-23 (`.ci/run` on a clean clone beside a
copy of shared/, commit 7f7478d). The benches that hold integ1 (mod_dc,
integ1_step, resonator_g, ota1_ac, cm_loops, trim) simulate its drawn core
from the extracted netlist and every other cell from its schematic; the
rest run on schematics alone. signoff labels every row "on the schematic",
because each of these benches also holds cells that have no layout. The
noise figure is an estimate from `.noise` plus computed kT/C, on the
schematic, as the specification asks.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_pos, error at +0.25 V (% FS) | ≤ 0.5 | 0 | 0.016 | 0.064 |
| dc_zero, error at 0 V (% FS) | ≤ 0.5 | 0.016 | | |
| dc_neg, error at −0.25 V (% FS) | ≤ 0.5 | 0 | | |
| supply_current (µA) | ≤ 350 | 198.7 | | |
| cm_start, common modes after a cold start (mV, own row) | ≤ 120 | 26.1 | 23.0 | 50.5 |
| ota1_gain (dB) | ≥ 60 | 79.4 | 78.9 | 77.6 |
| ota1_ugb (MHz) | ≥ 10 | 42.2 | 32.5 | 60.6 |
| ota1_pm, lower of phi1 and phi2 (deg) | ≥ 55 | 79.2 | 85.1 | 72.2 |
| ota2_pm (deg) | ≥ 55 | 82.9 | 82.9 | 82.5 |
| cm1_pm (deg) | ≥ 45 | 90.4 | 91.4 | 90.7 |
| cm2_pm (deg) | ≥ 45 | 86.5 | 86.1 | 87.9 |
| settling, 0.1 % of a full-scale step (ns) | ≤ 340 | 110.2 | 164.9 | 80.9 |
| noise at 105 °C, estimate (µV) | ≤ 25 (stretch 18) | 20.61 | 20.31 | 21.09 |
| trim_range (mV) | ≥ 12 | 16.31 | 14.94 | 17.60 |
| bias_startup (µs) | ≤ 20 | 1.64 | 0.93 | 1.80 |
| resonator_g, g on transistors (ppm, own row) | 723 to 883 | 840.8 | 840.2 | 847.7 |
| ota1_tail_headroom (mV, own row) | ≥ 150 | 522.9 | 372.9 | 692.5 |

In that run the verdict of the modulator's configuration was SIGNOFF FAIL,
and not only for the pending rows of parts not built yet: dacunit_sel and
cmp_decide found no operating point at ss_cold, so their rows
(dacunit_select, dacunit_settle, cmp_decision, cmp_before_p2d,
cmp_threshold) had no figure there. Both benches now seed the clock
generator's operating point, and a `signoff sim` of the two at tt, ss_cold
and ff_hot after the CI run met every row (cmp_decision 1.17 to 2.48 ns,
cmp_threshold 0.03 to 0.47 mV, dacunit_settle 4.83 to 7.34 ns); the whole
CI has not been run again since. The drawn core's own configuration ended
SIGNOFF PASS, and both planted faults were caught (the straight Cg by
resonator_g, the mistyped MIM unit by LVS). The noise estimate misses the
18 µV stretch value. The whole CI run took 92 minutes on eight cores and
460 CPU minutes; the five 144-cycle DC runs took 402 of them (83 minutes
the longest). Each bench's minutes from that run:

| Bench | Runs | Minutes |
|---|---|---|
| mod_dc | 5 | 402.5 |
| ota1_ac | 3 | 17.3 |
| cm_loops | 3 | 17.0 |
| ota2_ac | 3 | 16.2 |
| integ1_step | 3 | 12.0 |
| resonator_g | 3 | 10.8 |
| cmp_decide | 3 | 7.7 |
| dacunit_sel | 3 | 3.9 |
| clk_gen | 3 | 2.2 |
| trim | 23 | 0.8 |
| noise, bias_startup, tgate_ron | 9 | 0.4 |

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

Three sweeps are too long for CI and are make targets whose results are
committed: `make crossings` runs each block's shortest bench at the
crossings of the supply, temperature, process and passive ranges and
writes `doc/crossings.md`; `make mismatch` runs the offset benches of
OTA1, the comparators and OTA2 over 20 fixed-seed samples at three corners
and writes `doc/mismatch.md`; `make offset` runs the offset after
calibration (offset_cal) over 20 fixed-seed samples at three corners and
writes `doc/offset.md`. `make flow` runs the calibration logic through the
kit's OpenROAD flow into `build/flow` (CI runs the same script as the
bench cal_flow), and `make plots RUN=build/signoff/kawmodulator` redraws
the datasheet's plots from a sign-off run (it installs matplotlib from
`requirements-doc.txt`).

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
| CALM | in | calibration mode: input and both DACs parked, resonator off, trim shifted half a step down |
| T[5:0] | in | offset trim code, offset binary, mid code 100000 |
| D[2:0] | out | thermometer code, valid from 14 ns after the fall of CLK to the next fall; D1 is the middle comparator |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics and symbols) |
| spice/ | integ1, integ2, quantizer and the top kawmod, and int1core, the drawn part of integ1 |
| layout/ | the Magic script of the drawn core and its GDS fix-up |
| benches/ | ngspice decks, one per bench |
| model/ | the real-number SystemVerilog model, its conversion testbench and its parameter decks |
| rtl/, tb/ | the calibration logic kawmod_cal and its testbench around the model |
| flow/ | the OpenROAD configuration of kawmod_cal and its script |
| kawmod/ | Python measurement code used by the benches, the model's runner and the spectrum |
| signoff/ | sign-off configuration, locked limits copy, pending list, the configurations of the sweeps |
| tests/ | unit tests, typed-in cases (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review table, design failures, cost, sweep results, plots |
