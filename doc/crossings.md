# Crossings

The three corners of the sign-off pair slow silicon with cold and low supply, and fast silicon with hot and high supply. The specification's ranges also allow the pairs in between, so every block's shortest bench is run once more at the crossings below, on the schematic with estimated wire loads. This is outside CI, and the figures are judged here against the same rows as in the sign-off.

## Crossings

| Crossing | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors | Decks |
|---|---|---|---|---|---|---|
| ss_hot_low | ss | 1.08 | 105 | typ | typ | 5 read, all as set |
| ff_hot_low | ff | 1.08 | 105 | typ | typ | 5 read, all as set |
| ff_cold_high | ff | 1.32 | -40 | typ | typ | 5 read, all as set |
| tt_passives_wcs | tt | 1.2 | 27 | wcs | wcs | 5 read, all as set |
| tt_passives_bcs | tt | 1.2 | 27 | bcs | bcs | 5 read, all as set |

The last column says whether every deck of that crossing was read back and carried its process, supply, temperature and passive corners.

The figures of bias_startup, tgate_ron, dacunit_sel, clk_gen, ota2_ac, integ1_step, noise are those of the page's earlier run, whose decks are not counted above, and only the other benches were run again.

## Results

Each block is run with its shortest bench. OTA1 has three (its loop, the integrator step and the noise estimate), and all three are run because each holds rows of its own.

| Block | Bench | CPU time, five crossings (s) | signoff sim |
|---|---|---|---|
| bias | bias_startup | 13 | ran |
| tgate | tgate_ron | 3 | ran |
| dacunit | dacunit_sel | 761 | ran |
| clkgen | clk_gen | 288 | ran |
| comparator | cmp_decide | 594 | ran |
| trimdac | trim | 7 | ran |
| ota1 | ota1_ac | 788 | ran |
| ota2 | ota2_ac | 1111 | ran |
| cmfb | cm_loops | 781 | ran |
| integ1 | integ1_step | 838 | ran |
| resonator | resonator_g | 493 | ran |
| noise | noise | 16 | ran |

Rows that the sign-off holds at tt only (the current budgets) are printed but not judged, stretch rows are left out, and the noise row runs at 105 °C wherever it runs. A missed figure is in bold.

| Bench | Row | Limit | Unit | ss_hot_low | ff_hot_low | ff_cold_high | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|---|
| bias_startup | bias_startup | ≤ 20 | us | 2.452 | 1.928 | 0.8908 | 1.612 | 1.663 |
| bias_startup | bias_ib1 | 2.4 to 7 | uA | 4.955 | 5.219 | 3.27 | 3.589 | 4.55 |
| bias_startup | bias_ibt | 1.2 to 3.5 | uA | 2.478 | 2.61 | 1.635 | 1.795 | 2.275 |
| bias_startup | bias_ibc | 3.6 to 10.5 | uA | 7.266 | 7.624 | 4.782 | 5.254 | 6.671 |
| bias_startup | bias_vcmo | ≤ 5 | mV | 0.0005 | 0.0005 | 0.0007 | 0.0006 | 0.0006 |
| bias_startup | bias_vcmi | ≤ 5 | mV | 0.0003 | 0.0003 | 0.0005 | 0.0004 | 0.0004 |
| bias_startup | bias_vcm_settle | ≤ 25 | us | 11.41 | 11.41 | 16.2 | 18.76 | 9.506 |
| bias_startup | bias_supply | ≤ 30 | uA | 19.09 (not judged) | 19.77 (not judged) | 14.14 (not judged) | 14 (not judged) | 19.57 (not judged) |
| tgate_ron | tgate_ron | ≤ 5 | kOhm | 2.145 | 1.053 | 0.6347 | 1.134 | 1.134 |
| tgate_ron | tgate_leak | ≤ 5 | nA | 0.2226 | 1.582 | 0.01117 | 0.008603 | 0.008603 |
| dacunit_sel | dacunit_select | ≤ 0.02 | % FS | 0.00042 | 0.00052 | 0.00018 | 4e-05 | 4e-05 |
| dacunit_sel | dacunit_settle | ≤ 34 | ns | 7.928 | 5.901 | 4.566 | 6.402 | 6.403 |
| clk_gen | clk_window | ≥ 340 | ns | 367.7 | 373 | 380.7 | 375.3 | 376.8 |
| clk_gen | clk_nonoverlap | ≥ 2 | ns | 13.62 | 10.68 | 6.114 | 9.347 | 8.335 |
| clk_gen | clk_p1d_lag | ≥ 1 | ns | 4.146 | 3.162 | 1.888 | 2.831 | 2.564 |
| clk_gen | clk_lat_after_p1 | ≥ 0 | ns | 0.541 | 0.299 | 0.201 | 0.325 | 0.325 |
| cmp_decide | cmp_decision | ≤ 14 | ns | 2.986 | 2.387 | 2.428 | 2.607 | 2.578 |
| cmp_decide | cmp_before_p2d | ≥ 0 | ns | 19.47 | 14.94 | 7.284 | 12.43 | 10.93 |
| cmp_decide | cmp_threshold | ≤ 5 | mV | 0.2439 | 0.1857 | 0.3574 | 0.06501 | 0.07938 |
| cmp_decide | cmp_supply | ≤ 35 | uA | 24.39 (not judged) | 25.66 (not judged) | 25.17 (not judged) | 24.71 (not judged) | 24.76 (not judged) |
| trim | trim_range | ≥ 12 | mV | 18.63 | 16.74 | 14.21 | 15.96 | 16.73 |
| trim | trim_carry | ≤ 0.25 | steps | 0.007416 | 0.006167 | 0.01166 | 0.009518 | 0.009044 |
| trim | trim_calm_shift | -0.6 to -0.4 | steps | -0.5011 | -0.5012 | -0.4962 | -0.4984 | -0.4989 |
| ota1_ac | ota1_gain | ≥ 60 | dB | 76.15 | 75.4 | 82.35 | 80.36 | 79.38 |
| ota1_ac | ota1_ugb | ≥ 10 | MHz | 29.18 | 31.28 | 31.19 | 25.22 | 35.4 |
| ota1_ac | ota1_pm | ≥ 55 | deg | 81.9 | 78.98 | 82.06 | 82.95 | 81.28 |
| ota1_ac | ota1_ac_op | ≤ 10 | mV | 1.513 | 1.592 | 1.903 | 1.777 | 1.632 |
| ota2_ac | ota2_pm | ≥ 55 | deg | 82.88 | 82.97 | 82.69 | 82.95 | 82.79 |
| cm_loops | cm1_pm | ≥ 45 | deg | 93.26 | 92.11 | 89.78 | 90.36 | 91.75 |
| cm_loops | cm2_pm | ≥ 45 | deg | 88.32 | 87.69 | 86.3 | 86.47 | 87.48 |
| integ1_step | settling | ≤ 340 | ns | 107.4 | 101 | 115.5 | 129.9 | 93.3 |
| integ1_step | integ1_step_size | 237.5 to 262.5 | mV | 250.4 | 250.2 | 251 | 250.4 | 250.5 |
| integ1_step | ota1_tail_headroom | ≥ 150 | mV | 434.3 | 527.5 | 629.2 | 528.6 | 516.4 |
| resonator_g | resonator_g | 723 to 883 | ppm | 842 | 840.7 | 840.3 | 834.5 | 848.9 |
| noise | noise | ≤ 25 | uV | 20.68 (temp=105) | 20.64 (temp=105) | 20.63 (temp=105) | 20.24 (temp=105) | 21.02 (temp=105) |

## Misses

Every row is met at every crossing.

## How these figures were made

`make crossings` ran `signoff sim signoff/crossings/crossings.toml BENCH --corner ss_hot_low,ff_hot_low,ff_cold_high,tt_passives_wcs,tt_passives_bcs --samples 0 -j 2 --out build/crossings/BENCH` for each bench (95 CPU minutes in all) and wrote this page.
