# kawmodulator datasheet

kawmodulator is a second-order, fully differential switched-capacitor
delta-sigma modulator for bridge and thermocouple channels in IHP SG13G2,
built from sg13_lv devices only. It samples at 1.28 MHz with an
oversampling ratio of 64, so its band is 10 kHz, and gives a 4-level
thermometer code every cycle against a ±0.5 V differential full scale. A
resonator capacitor from the second integrator back to the first moves the
noise-transfer zeros into the band. An offset calibration of the first
integrator, run by the logic block kawmod_cal after reset, trims OTA1's
offset with a 6-bit current DAC. The IP works from 1.08 to 1.32 V over
−40 to 105 °C.

Every figure below names the run that made it and whether it comes from
the real-number model, the schematic, the drawn and extracted core of the
first integrator, or the routed logic.

## How it is used

The chip supplies VDD, the 1.28 MHz clock and a 0.5 V reference (REFP at
0.85 V and REFN at 0.35 V, each through no more than 100 Ω). The input
drives INP and INN through about 1 kΩ a side with its common mode at
0.6 V ± 0.1 V. After power-up the chip holds kawmod_cal's rst_n low until
the supply is stable and then releases it: kawmod_cal drives RST1, RST2,
CALM and T[5:0] of the modulator and reads the middle comparator (D1). After
cal_done rises the code on D[2:0] is the conversion, one sample a clock
cycle, and a decimation filter outside the IP takes it to the 20 kS/s
output rate.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | differential input, ±0.5 V full scale, common mode 0.6 V ± 0.1 V |
| REFP, REFN | in | reference, 0.85 and 0.35 V |
| CLK | in | 1.28 MHz clock with 1 ns edges, CLK high is phi1 |
| RST1, RST2 | in | reset of int1 and int2 (shorts across each pair, so both common modes stay) |
| CALM | in | calibration mode: input and both DACs parked, resonator off, trim shifted half a step down |
| T[5:0] | in | offset trim code, offset binary, mid code 100000 |
| D[2:0] | out | thermometer code of the quantizer; D1 is the middle comparator |

| kawmod_cal port | Direction | Function |
|---|---|---|
| clk | in | the modulator's CLK |
| rst_n | in | asynchronous reset, low active |
| cmp_mid | in | D1 |
| trim[5:0] | out | to T[5:0] |
| cal_mode | out | to CALM |
| rst1, rst2 | out | to RST1 and RST2 |
| cal_done | out | high once the code is on trim and CALM is released |

## Timing

phi1 (CLK high) samples the input on int1's sampling capacitors and x1 on
int2's, and the comparators latch at its fall. In phi2 the top plates go
to the virtual grounds and, 3 ns later, the bottom plates to the DAC levels
that the comparators chose. D[2:0] changes within 14 ns after the fall of
CLK and holds until the next fall, so the logic reads D1 at the next rising
edge. Int1 settles in the 365 ns from phi2d to the end of phi2.

## Calibration

kawmod_cal holds CALM from reset. In calibration mode the bottom plates of
the sampling capacitor Cs1 and of int2's DAC capacitors C2d stay on one
node in both phases, the resonator capacitor is off, and no comparator
output reaches a DAC, so OTA1's offset is all that int1 integrates. The
trim DAC's half cells lower the offset by half a step while CALM is high,
so the search ends on the code nearest to zero offset of OTA1. The DAC
units are parked then, so the offset that their own differences add in
conversion is not trimmed. At zero input the thermometer code holds unit 1
high and unit 3 low, which adds a third of the reference times the
difference of their weights. The kit's MIM matching (0.047 % for each
0.667 pF capacitor, one on each side of a unit) makes that 0.079 mV rms,
and the drawn core's own difference adds 0.009 to 0.013 mV (DAC units,
below).
offset_cal measures the offset left in conversion with that pattern on
every mismatch sample. Over its 60 samples the offset left besides the
trim's quantisation spreads by 0.075 mV rms (`make offset`, Offset after
calibration page), as the MIM term predicts.

| Cycles after rst_n rises | RST1 | RST2 | What happens |
|---|---|---|---|
| 0 to 31 | high | high | bias and integrators settle, trim at 100000 |
| each of six trials, from the MSB: cycle 0 | high | high | both integrators reset, trial bit set |
| cycles 1 to 32 | low | high | int1 integrates OTA1's offset |
| cycles 33 to 64 | low | low | int2 integrates x1 as well |
| cycle 65 | low | low | decide: the bit stays set if D1 is high (offset still below zero) |
| from 428 | low | low | code on trim, CALM low, cal_done high |

The whole calibration takes 428 cycles (334 µs), within the 450 that the
specification allows.

## DAC units

Int1's sampling capacitor Cs1 is its DAC as well: three units, each a
0.667 pF MIM capacitor on either side, driven straight from the
thermometer code (unit 1 by D0, unit 2 by D1, unit 3 by D2). A difference
between the units' weights is a static error at the input that the loop
does not shape, so the drawn core routes each unit's bottom plates alike
past both top-plate nets (README, Drawn core). The bench dac_units
measures the weights on transistors at each corner. integ1 with the drawn
core extracted runs four segments at zero input, each holding one unit high
and another low while the third toggles, and the drift of x1 in each
segment gives the units' differences. The model takes the weights from
model/dac_units.txt, which `make dac_units` writes from that bench's runs,
and CI's dac_units checks the table against its own measurement
(dac_units_model).

| Corner | Unit 1 | Unit 2 | Unit 3 | Offset of the zero-input pattern |
|---|---|---|---|---|
| tt | −0.0031 % | +0.0007 % | +0.0025 % | −0.009 mV |
| ss_cold | −0.0039 % | +0.0011 % | +0.0028 % | −0.011 mV |
| ff_hot | −0.0050 % | +0.0020 % | +0.0029 % | −0.013 mV |

The weights are deviations from the mean of the three, and the offset is
what unit 1 high and unit 3 low add at the input. They come from the CI run
of commit 2370225 (transistors, core extracted). dac_unit_match keeps the
largest deviation under 0.015 %, a third of the kit's matching for one
capacitor, and sndr_drawn_units holds the model's peak SNDR with these
weights at 78 dB at every corner. Each die adds its own random difference
from the kit's MIM matching, which the unshuffled DAC also leaves at the
input (Peak SNDR and the DAC units, below).

## Results

The table is written by `python3 -m kawmod.datasheet VALUES_CSV
doc/datasheet.md README.md` from the `values.csv` of the CI run named
below it. "schematic, core extracted" means that the bench simulates
integ1's drawn core from its extracted netlist and every other cell from
its schematic. The noise figure is an estimate from `.noise` of OTA1 inside
the extracted core, with phi2 held, plus computed kT/C. The model's figures
come from its own parameter benches at the same corner (capacitor ratios
from the cells, g on transistors, OTA loop gains, output swings, trim bit
weights, OTA2's offset, the comparators' trip points and a noise estimate
from OTA1's schematic deck, and int1's DAC unit weights from integ1 with
the drawn core extracted), run by the same command. The table comes from
the CI run of commit 2370225. Both int1core's configuration and the
modulator's ended SIGNOFF PASS there: every row was met at every corner it
runs at.

<!-- results table: generated by kawmod/datasheet.py -->
| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sndr_peak | ≥ 78 dB | 81.45 | 82.11 | 80.52 | model |
| noise | ≤ 25 uV | 19.37 | 19.27 | 19.67 | schematic, core extracted (estimate) |
| offset_cal | ≤ 1 mV | 0.345 | 0.3608 | 0.3945 | schematic, core extracted |
| cal_cycles | ≤ 450 cycles | 428 | 428 | 428 | model |
| ota1_gain | ≥ 60 dB | 80 | 79.51 | 78.15 | schematic, core extracted |
| ota1_ugb | ≥ 10 MHz | 29.45 | 23.37 | 39.14 | schematic, core extracted |
| ota1_pm | ≥ 55 deg | 82.22 | 85.07 | 77.61 | schematic, core extracted |
| settling | ≤ 340 ns | 111.1 | 167.6 | 81.3 | schematic, core extracted |
| supply_current | ≤ 350 uA | 199 |  |  | schematic, core extracted |
| trim_range | ≥ 12 mV | 16.31 | 14.94 | 17.6 | schematic |
| dc_pos | ≤ 0.5 % FS | 0.0321 | 0.0481 | 0.0641 | schematic, core extracted |
| dc_zero | ≤ 0.5 % FS | 0.0481 |  |  | schematic, core extracted |
| dc_neg | ≤ 0.5 % FS | 0.0481 |  |  | schematic, core extracted |
| model_agreement | ≤ 1 % FS | 0.1111 | 0 | 0.1111 | model and transistors, core extracted |
| ota2_pm | ≥ 55 deg | 82.99 | 83.05 | 81.55 | schematic, core extracted |
| cm1_pm | ≥ 45 deg | 90.96 | 91.52 | 91.43 | schematic, core extracted |
| cm2_pm | ≥ 45 deg | 87.5 | 87.15 | 88.85 | schematic, core extracted |
| bias_startup | ≤ 20 us | 1.641 | 0.9322 | 1.796 | schematic |
| cal_cosim | ≤ 0 bits | 0 |  |  | logic (Icarus) with transistors, core extracted |
| cal_bench | ≤ 0 | 0 |  |  | logic and model (Icarus) |
| cal_reset | ≤ 0 | 0 |  |  | logic and model (Icarus) |
| cal_route | ≤ 0 | 0 |  |  | routed logic (OpenROAD) |
| cal_setup_slow | ≥ 0 ns | 49.28 |  |  | routed logic (OpenROAD) |
| cal_hold_slow | ≥ 0 ns | 0.326 |  |  | routed logic (OpenROAD) |
| cal_setup_fast | ≥ 0 ns | 49.58 |  |  | routed logic (OpenROAD) |
| cal_hold_fast | ≥ 0 ns | 0.107 |  |  | routed logic (OpenROAD) |
| sndr_stretch | ≥ 82 dB (stretch) | 81.45 | 82.11 | 80.52 | model |
| noise_stretch | ≤ 18 uV (stretch) | 19.37 | 19.27 | 19.67 | schematic, core extracted (estimate) |
| dac_unit_match | ≤ 0.015 % | 0.003131 | 0.003873 | 0.004954 | schematic, core extracted |
| dac_units_model | ≤ 0.002 % | 0 | 0 | 0 | schematic, core extracted |
| sndr_drawn_units | ≥ 78 dB | 81.45 | 82.11 | 80.52 | model |
| cm_start | ≤ 120 mV | 24.07 | 22.09 | 47.7 | schematic, core extracted |
| cm_start_tt | ≤ 120 mV | 27.37 |  |  | schematic, core extracted |
| integ1_step_size | 237.5 to 262.5 mV | 250.4 | 250.4 | 250.6 | schematic, core extracted |
| resonator_g | 723 to 883 ppm | 835.1 | 829.2 | 841 | schematic, core extracted |
| ota1_tail_headroom | ≥ 150 mV | 524.5 | 375.1 | 694.2 | schematic, core extracted |
| ota1_ac_op | ≤ 10 mV | 1.824 | 1.552 | 2.192 | schematic, core extracted |
| tgate_ron | ≤ 5 kOhm | 1.134 | 4.09 | 0.6899 | schematic |
| tgate_leak | ≤ 5 nA | 0.008603 | 0.0005248 | 1.361 | schematic |
| dacunit_select | ≤ 0.02 % FS | 4e-05 | 2.22e-14 | 0.00102 | schematic |
| dacunit_settle | ≤ 34 ns | 6.403 | 7.336 | 4.827 | schematic |
| clk_window | ≥ 340 ns | 376 | 372.2 | 377.5 | schematic |
| clk_nonoverlap | ≥ 2 ns | 8.846 | 10.9 | 7.952 | schematic |
| clk_p1d_lag | ≥ 1 ns | 2.698 | 3.638 | 2.327 | schematic |
| clk_lat_after_p1 | ≥ 0 ns | 0.325 | 0.567 | 0.209 | schematic |
| cmp_decision | ≤ 14 ns | 2.594 | 3.356 | 2.329 | schematic |
| cmp_before_p2d | ≥ 0 ns | 11.68 | 14.63 | 10.62 | schematic |
| cmp_threshold | ≤ 5 mV | 0.07147 | 0.2475 | 0.6017 | schematic |
| cmp_supply | ≤ 35 uA | 24.73 |  |  | schematic |
| bias_ib1 | 2.4 to 7 uA | 4.015 | 2.581 | 6.276 | schematic |
| bias_ibt | 1.2 to 3.5 uA | 2.007 | 1.291 | 3.138 | schematic |
| bias_ibc | 3.6 to 10.5 uA | 5.882 | 3.777 | 9.177 | schematic |
| bias_vcmo | ≤ 5 mV | 0.0006 | 0.0005 | 0.0007 | schematic |
| bias_vcmi | ≤ 5 mV | 0.0004 | 0.0004 | 0.0005 | schematic |
| bias_vcm_settle | ≤ 25 us | 13.8 | 21.38 | 8.132 | schematic |
| bias_supply | ≤ 30 uA | 16.26 |  |  | schematic |
| trim_carry | ≤ 0.25 steps | 0.009296 | 0.01455 | 0.005999 | schematic |
| trim_carry_mismatch | -0.25 to 0.25 steps | -0.1451 |  |  | schematic |
| trim_calm_shift | -0.6 to -0.4 steps | -0.4986 | -0.4956 | -0.501 | schematic |
| sndr_dac_mismatch | ≥ 78 dB | 81.18 | 81.6 | 80.43 | model |
| dc_tone | ≤ -85 dBFS | -92.35 | -98.12 | -91.65 | model |
| cal_cosim_margin | ≥ 4 std errors | 2033 |  |  | logic (Icarus) with transistors, core extracted |
| dwa_bench | ≤ 0 | 0 |  |  | logic (Icarus) |
| dwa_reset | ≤ 0 | 0 |  |  | logic (Icarus) |
| dwa_route | ≤ 0 | 0 |  |  | routed logic (OpenROAD) |
| dwa_setup_slow | ≥ 0 ns | 4.396 |  |  | routed logic (OpenROAD) |
| dwa_hold_slow | ≥ 0 ns | 0.484 |  |  | routed logic (OpenROAD) |
| dwa_setup_fast | ≥ 0 ns | 4.628 |  |  | routed logic (OpenROAD) |
| dwa_hold_fast | ≥ 0 ns | 0.173 |  |  | routed logic (OpenROAD) |
| dwa_d_to_sel_slow | ≥ 0 ns | 4.396 |  |  | routed logic (OpenROAD) |
| dwa_d_to_sel_fast | ≥ 0 ns | 4.628 |  |  | routed logic (OpenROAD) |
| dwa_sel_rotation | ≤ 0 | 0 | 0 | 0 | schematic |
| dwa_sel_before_p2d | ≥ 0 ns | 12.24 | 15.11 | 11.23 | schematic |
| dwa_sel_ref_high | ≤ 0 | 0 | 0 | 0 | schematic |
| dwa_sel_delay | ≤ 5 ns | 0.577 | 0.948 | 0.419 | schematic |
<!-- end of results table -->

## Plots

Drawn by `make plots RUN=build/signoff/kawmodulator` (`doc/plots.py`) from
the run folders of the CI run of commit 6ded0cd.

| Plot | What it shows | Source |
|---|---|---|
| ![spectrum](plots/model_spectrum.png) | the model's output spectrum at the peak amplitude at tt (−2 dBFS, one record of 81.8 dB; sndr_peak's 81.45 dB is the mean over its records) | model_sndr, model |
| ![sndr](plots/sndr_amplitude.png) | SNDR in 10 kHz against input amplitude at the three corners | model_sndr, model |
| ![settling](plots/int1_settling.png) | x1 through a reset and a full-scale step | integ1_step, core extracted |
| ![noise](plots/noise_density.png) | OTA1's input-referred noise density at 105 °C | noise, core extracted |
| ![dc](plots/dc_transfer.png) | weighted mean output of the whole modulator against its DC input | mod_dc, core extracted |
| ![tones](plots/dwa_tone.png) | the in-band spectrum at a DC input with and without DWA, on the draw of DAC units that the unshuffled DAC hurts most | model_sndr at tt, model |
| ![layout](int1core.png) | the drawn core of integ1 | layout/int1core.tcl |

## Calibration logic

kawmod_cal is synthesised, placed and routed by the kit's stock OpenROAD
flow (`flow/flow.sh kawmod_cal`, run by the bench cal_flow and by `make flow`) on a
110 by 110 µm die. In the CI run of commit 4442b87 synthesis gave 110 cells
of 1,970 µm², routing ended with no violation, and OpenSTA on the routed
database with its extracted parasitics and a 5 % derate gave 49.28 ns of
setup and 0.326 ns of hold slack at the slow library corner, and 49.58 ns
and 0.107 ns at the fast one. The setup figures are against the 50 ns that
the outputs are given after each clock edge; paths between registers have
several hundred nanoseconds to spare in the 781.25 ns period.

## Calibration on transistors

cal_cosim runs kawmod_cal in Icarus through ngspice's d_cosim against
integ1 (drawn core extracted), integ2 and the middle comparator for the
first two search steps at tt, for two mismatch samples. In the CI run of
commit 2370225 both samples decided both steps as OTA1's own offset called
for (wrong_bits 0), with x1's drift slope at least 2,033 standard errors of
its fit from zero in each step (cal_cosim_margin). The deck places a
breakpoint every nanosecond for 20 ns after each edge of CLK, without which
sample 1 stopped on a too-small time step after a rise of CLK (design
failure log). cal_model ran the whole calibration on the model with
the worst mismatch samples and offsets at both ends of the trim range:
every case ended on the nearest code after 428 cycles at every corner (same
CI run). offset_cal ran the whole procedure on every one of 20
mismatch samples at every corner in the same CI run, with integ1's core
extracted and the DAC units in kawmod's own pattern at zero input: 0.345 mV
at worst at tt (sample 12), 0.361 mV at ss_cold (sample 12) and 0.395 mV at
ff_hot (sample 19), against the 1 mV limit. The
offset page gives each sample's terms: the quantisation that the trim leaves,
and the rest (DAC unit mismatch and the trim's own errors) measured on
transistors. At ff_hot with the input common mode at 0.5 V and 0.7 V, the
worst of 20 samples is 0.669 and 0.477 mV (`make offset_cm` at commit
40d46d9, the same core). What is left there besides the trim's quantisation
has a mean of +0.162 and −0.210 mV, so it follows the input common mode
(Known limits).

## Unit rotation logic

kawmod_dwa rotates the three DAC units of both integrators (data-weighted
averaging), so that their mismatch is shaped with the quantization noise
instead of standing as a static error at the input. It sits between the
quantizer and the DAC unit drivers. A pointer marks the first unit of the
next code. A code with n ones selects n units from the pointer on, wrapping
round, and the pointer moves on by n at the rise of φ1. For example, with
the pointer on unit 2 the code 011 selects units 2 and 0 and leaves the
pointer on unit 1. The path from d to sel is combinational, so sel follows
a new code within the cycle that decided it.

| kawmod_dwa port | Direction | Function |
|---|---|---|
| clk | in | φ1 from the clock generator |
| rst_n | in | asynchronous reset of the pointer to unit 0, low active |
| dwa_en | in | rotation on when high, sel equal to d when low |
| d[2:0] | in | D[2:0], the quantizer's thermometer code |
| sel[2:0] | out | unit selects of both integrators' DACs |

dwa_en joins the reset, so while it is low the pointer is held at unit 0,
where the rotation leaves every code unchanged, and the rotation starts
again from unit 0 when it rises. It is a static pin and takes the same
timing as rst_n. The count is read from the thermometer code directly
(d[0] one unit or more, d[1] two or more, d[2] all three). A code with a
bubble, which the quantizer cannot give, uses all three units when d[2] is
high, 010 selects the unit after the pointer alone, and neither moves the
pointer.

dwa_tb runs 3,600 cycles of a fixed-seed stream of the codes 000, 001, 011
and 111 against a counting reference in the testbench, with dwa_en low
twice and a reset in the middle of the run. It counts as a failure every
count that was never applied from every pointer position. dwa_reset_tb
checks that sel is never unknown from power-up, with rst_n low or with
dwa_en low, and after either is released. The sign-off fault run plants a
pointer that also moves on the code of three units, which dwa_tb must
catch.

The block goes through the same OpenROAD flow as kawmod_cal
(`flow/flow.sh kawmod_dwa`, run by the bench dwa_flow) on a 95 by 95 µm
die, which the kit's power straps need. The comparators decide within
3.4 ns of the fall of φ1, and the constraints give the path from d to sel
5 ns from there. `signoff sim signoff/kawmodulator.toml dwa_flow --corner tt`
at commit 170099c gave 32 cells, no routing violation, 4.396 ns of setup
and 0.484 ns of hold slack at the slow library corner, and 4.628 ns and
0.173 ns at the fast one, with a 5 % derate. The worst setup path at both
corners is the one from d to sel. The slow library is at 1.08 V and
125 °C, so the figure at the modulator's cold corner has to come from a
transistor run.

The routed netlist lands in results/ihp-sg13g2/kawmod_dwa/base/6_final.v of
the flow's output folder. `make dwacells` runs the flow into build/flow/
and writes spice/kawmod_dwa.sp, a subcircuit of the kit's standard cells.
It names no path of the kit: the `[spice]` include of
signoff/kawmodulator.toml gives every run the kit's cell netlists from
`$PDK_ROOT`. The file is
committed, so the transistor runs need no flow run, and its first line
says that it is generated. From the run above it holds 196 MOS devices:
64 in the two flip-flops, 12 in the clock tree's three buffers, 16 in the
two delay cells that the hold repair put on the reset path, and 104 in the
gates. The DAC units take each select in both polarities, so spice/dwasel.sp
adds one sg13g2_inv_1 a select (6 devices).

The bench dwa_sel runs these cells on transistors between the quantizer and
the DAC units of both integrators, with the clock generator and both
switch drivers, for 14 cycles. x2 steps once a cycle so that the codes give
the counts 0, 3 and 1 from each pointer position and then 2 from each, so
every count is applied from every pointer. The post reads the decided codes
and the selects when P2D reaches 10 % of VDD and compares the selects with
the rotation rule applied to those codes. It also takes the worst delay from
a comparator edge to the select edge it causes, the time from the last
select (or complement) within 10 % of its rail to P2D at 10 %, and the
crossings of any unit's DPOS, DNEG or their complements while REF is high,
counted from 2 ns after REF rises so that the REF edge itself is left out.

| Corner | Selects differing | Decision to select | Margin before P2D | Switch edges under REF |
|---|---|---|---|---|
| tt | 0 of 14 | 0.576 ns | 12.24 ns | 0 |
| ss_cold | 0 of 14 | 0.948 ns | 15.11 ns | 0 |
| ff_hot | 0 of 14 | 0.419 ns | 11.23 ns | 0 |

These come from `signoff sim signoff/kawmodulator.toml dwa_sel --corner X`
on the schematic with the routed cells. The margin is largest at ss_cold
because P2D comes later there as well (18.3 ns after P1 falls, against 14.5 ns at tt). At ss_cold the 0.95 ns from decision
to select (the inverter included) is well inside the 5 ns that the flow's
constraints give the path.

## Peak SNDR and the DAC units

kawmod drives int1's units unshuffled, so the model's nominal sweep
(sndr_peak) runs that way, with the weights that dac_units measures at each
corner (DAC units). The model can also rotate the units as kawmod_dwa does
(DWA). Over 20 fixed-seed draws of the units about their measured weights
(the kit's MIM matching, taken as 0.047 % for a whole unit), each draw's
peak over the amplitudes within 1 dB of the nominal peak, two noise seeds a
point:

| Corner | Nominal, not shuffled | Worst draw, DWA | Worst draw, not shuffled | Draws under 78 dB, not shuffled |
|---|---|---|---|---|
| tt | 81.45 dB | 81.18 dB | 74.45 dB | 3 |
| ss_cold | 82.11 dB | 81.60 dB | 75.28 dB | 3 |
| ff_hot | 80.52 dB | 80.43 dB | 74.67 dB | 5 |

With DWA no draw falls below 78 dB at any corner. Without it, the drawn
units meet the main figure, but a die whose units the kit's matching spreads
far enough does not, which is why kawmod_dwa is the next part of the
transistor modulator. The row dc_tone looks for the largest in-band tone
over 13 DC inputs (zero, ±2 and ±5 mV, vref/3 and a millivolt either side,
its negatives, and ±0.25 V) on the draw that the unshuffled DAC hurts most,
run without thermal noise because the noise would dither the loop and hide
a tone. It gives −92.4, −98.1 and −91.7 dBFS at tt, ss_cold and ff_hot with
DWA, against −77.1, −77.3 and −76.9 dBFS with the same units not shuffled,
and −90.5, −98.1 and −94.5 dBFS with the measured units alone. The draw is
the one that the noisy SNDR records pick, so the largest tone moves with
their noise sequence, and near ±vref/3 the loop has low-frequency bursts
with or without DWA. The table and these figures come from the CI run of
commit 2370225 (model, with parameters from the schematic and the extracted
core). The plot below is drawn by doc/plots.py from the tt run of the CI run
of commit 6ded0cd (Plots), which printed the same figures.

## Known limits

The unit rotation runs in the model and in its own transistor bench
(dwa_sel), but not yet in the transistor modulator, and kawmod has no
DWA_EN pin yet. In a 12-cycle slice of the whole modulator the cells cost
45 to 47 % more CPU time, and with the rotation on the slice stopped on a
too-small time step at the same kind of clock edge that limits the DC runs'
solver settings (design failure log). The noise figure is 19.27 to 19.67 µV,
so the 18 µV stretch value is missed, and the model's peak SNDR of 81.45 and
80.52 dB at tt and ff_hot misses the 82 dB stretch value. The DAC units are
unshuffled in the transistor modulator, so a die whose units the kit's MIM
matching spreads far enough falls below 78 dB on the model (3 to 5 of 20
draws, Peak SNDR and the DAC units). On the drawn core the offset left after
calibration follows the input common mode, +0.195 and −0.170 mV without
mismatch at ff_hot with the input at 0.5 and 0.7 V, within the 1 mV limit
but with its cause not found.
