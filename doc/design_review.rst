Design review findings
======================

The plan was reviewed before any circuit was designed, and a second review
of the plan added further cases. Each finding below names the case that
failed, how serious it was, what was changed and which bench or test now
covers it. Status is one of fixed, covered, not built yet, or open. Open
and not-built items are also on the pending list in ``signoff/pending``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 20 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - OTA1's UGB and phase margin read from -v(out)/v(vg) include the
       right-half-plane zero that Ci1 makes near 9 MHz, so a healthy OTA
       reads 44 MHz and 11 degrees.
     - serious
     - The loop is opened at the input-pair gates with a bench-only Tian
       probe inserted into the simulated copy of the netlist. A(f) gives
       gain and UGB, T(f) the phase margin.
     - ota1_ac, ota2_ac, cm_loops at three corners; the macromodel unit
       test of the loop measurement (83 degrees, 24.5 MHz).
     - fixed; rows met at three corners (schematic)
   * - DR2
     - The AC bench put the virtual grounds at VCMO and left CMC without a
       DC path.
     - serious
     - A 1 TH element in series with a VCMI - VCMO source closes the loop
       at DC, and CMC is held at the value the switched integrator settles
       to.
     - ota1_ac reports both common modes against the phi2 averages of a
       switched transient (row ota1_ac_op, 10 mV).
     - fixed; ota1_ac_op met at three corners (schematic)
   * - DR3
     - The virtual-ground common mode moves to VCMI plus the difference of
       reference and input common modes, and a reset from output to
       virtual ground would pull the virtual ground to VCMO.
     - serious
     - Resets short OUTP to OUTN and VGP to VGN only (integ1, integ2).
       Headroom is checked at VCMI +/- 0.12 V.
     - integ1 and integ2 netlists; ota1_ac at the shifted common modes.
     - fixed; ota1_tail_headroom row at three corners
   * - DR4
     - A sign-only search leaves up to a whole trim step.
     - serious
     - Two Iu/2 cells in the trim DAC shift every trial by half a step
       while CALM is high. The first model calibration showed that the
       shift must lower the offset, because the search keeps a bit while
       the offset is below zero; the cells were turned round.
     - trim bench (trim_calm_shift, -0.499 steps at tt); cal_tb, where
       every case ends on the nearest code; offset_cal over every sample
       at every corner, in CI.
     - fixed; offset_cal 0.491 mV at worst over 60 samples (make offset,
       the same bench as CI, with the residual run under the rotation's
       DAC pattern)
   * - DR5
     - With only Cs1 parked, C2d keeps following the quantizer and the sign
       of x2 stops tracking the offset.
     - serious
     - CALM parks the bottom plates of Cs1 and C2d (dacunit) and of Cg, so
       no comparator output reaches a DAC in calibration.
     - dacunit selection bench in both CALM states; cal_tb runs the search
       on a copy of the model patched so that C2d follows the quantizer
       under CALM (tests/cases/c2d_follows_in_cal.patch) and needs it to
       go wrong (6 of 6 offsets from -2.5 to 2.5 mV ended beyond
       their bound, signoff sim of cal_tb at tt).
     - fixed; covered
   * - DR6
     - Checking only the sample with the largest pre-trim offset reports
       about half the real worst residual.
     - serious
     - Every sample at every corner runs the whole procedure.
     - offset_cal: calibration-mode offset of integ1 on transistors, the
       model's search, the residual of integ1 in normal mode with each
       searched code; 20 samples at three corners in CI. `make offset_cm`
       runs ff_hot with the input common mode at 0.5 V and 0.7 V.
     - built; met on all 60 samples, 0.491 mV at worst (make offset), and
       on all 40 at the ends of the input common mode, 0.374 mV at worst
       (make offset_cm)
   * - DR7
     - DAC unit mismatch lowers peak SNDR below 78 dB on about one die in
       eight.
     - serious
     - The model reports SNDR over 20 capacitor samples as a row of the
       project's own; data-weighted averaging is the first mode to add.
     - sndr_dac_mismatch, in model_sndr: 74.85 dB worst of 20 draws at
       tt with 4 below 78 dB, 74.1 dB at ss_cold (signoff sim, model).
     - open: the units are not shuffled (pending row)

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Finding
     - Handling
     - Status
   * - x2 swings 0.30 to 0.33 V differential at 0.9 FS.
     - The comparator preamp is sized for +/-0.17 V a side.
     - covered by cmp_decide, which drives +/-0.3 V before each threshold
   * - 16 settling cycles are shorter than the bias start-up.
     - The calibration waits 32 cycles (428 in all); bias_startup holds
       the reference to 20 us.
     - covered: start-up 0.9 to 1.8 us, VCM settled by 21.4 us; cal_tb
       checks the 32 settling cycles and 428 in all
   * - The ladder's current through the reference resistance scales the
       DAC.
     - The quantizer ladder is 12 segments of 19.9 kOhm (239 kOhm).
     - fixed
   * - Minimum-length transmission gates have a dead band at ss_cold.
     - The tgate NMOS uses a longer channel; its R_on is checked from 0.15
       to 0.95 V and its leakage at ff_hot.
     - covered by tgate_ron (4.09 kOhm at ss_cold, 1.36 nA at ff_hot)
   * - Int2 saturates on the early calibration bits.
     - Each one-cycle reset must recover it. The model clips each
       integrator at its OTA's swing, taken from a DC sweep at the corner
       (0.58 V for OTA1 on the extracted core and 0.68 V for OTA2 at tt),
       so in cal_model and cal_tb int2 sits at its limit on every trial
       whose offset is above about 2 mV. At tt both benches end on the
       same codes and residuals as without clipping, because only the sign
       of x2 is read. Recovery on transistors is judged by cal_cosim for the first
       two search steps at tt.
     - covered in the model by cal_model at every corner and cal_tb at
       tt; on transistors at tt only, by cal_cosim
   * - Cg's perimeter adds about 5 % to g.
     - Cg is sized with the kit's perimeter term, and resonator_g measures
       g on transistors.
     - the model takes g from resonator_g on the extracted core at each
       corner (841 ppm at tt, model_sndr's parameter run)
   * - The CPU time of the 144-cycle run was an estimate.
     - A 16-cycle slice at ss_cold was timed before the full runs.
     - timed: a 16-cycle copy of mod_dc with its final settings took 348 CPU seconds at ss_cold (signoff sim, schematic), so about 52 CPU minutes for 144 cycles

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix and coverage
     - Status
   * - 1
     - Phase margin measured only in phi2, while both OTAs have their
       lowest margin in phi1, where the sampling capacitors leave the
       virtual ground (higher feedback factor, lower load).
     - Every differential and common-mode loop bench runs in both the
       phi1 and the phi2 configuration and reports the lower margin to
       its row at every corner.
     - fixed; phi1 is the lower margin of OTA1 at every corner

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix and coverage
     - Status
   * - R1
     - The transistor runs still to come do not fit CI: a 144-cycle
       modulator run cost 45 to 55 CPU minutes.
     - Devices that only repeated are gone (1,036 to 714 MOS on the
       schematic; the extracted core's 765 fingers merge to 264). Every
       solver setting looser than reltol 1e-4 with a 2 ns step stopped a
       whole run on a too-small time step, so the DC run keeps that
       setting. The simulation-cost page gives the attempts, the bench
       minutes of the CI run and the budget for the next additions.
     - open: mod_dc_cost and ci_cost in the pending list; in the CI run of
       commit fea0262 (87.5 minutes, 540 CPU minutes, 502.8 bench minutes)
       the five DC runs took 104.6 bench minutes with the fast settings,
       22.1 the longest, offset_cal 88.3 and the four loop benches 161
   * - R2
     - The offset budget does not close at ff_hot with the measured trim
       step (0.845 mV a step, spread 1.73 over corners).
     - The trim DAC's reference takes a share that falls with
       temperature and from ss to ff (MOS Vgs across rppd). The step is
       0.568 mV at ff_hot and 0.482 mV at ss_cold (spread 1.18), and the
       range 14.94 mV at ss_cold against 12 (trim bench, CI corners,
       extracted core). Half a step (0.28 mV) plus the carry's 3-sigma
       (0.09 mV) and the plan's OTA2, comparator and DAC-unit terms
       (0.39 mV) is 0.76 mV, 0.84 mV with the decision's noise.
     - trim part fixed; offset_cal prints the terms per sample (quantisation by the model, the rest on transistors), in CI
   * - R3
     - The calibration's offsets cannot be shared between benches.
     - The mismatch benches' per-sample offsets are committed on the
       mismatch page (`make mismatch`), from which the worst sample's
       values can be typed into tests/cases for cal_model and cal_tb.
     - covered: the worst samples' offsets are typed into
       tests/cases/cal_worst_samples.txt with the run that made them;
       cal_model and cal_tb read them
   * - R4
     - A circuit fault that acts only under CALM reruns the most expensive
       row.
     - The model's planted fault is aimed at a short row: C2d drawn at
       twice its area (tests/faults/c2d_double.patch) makes C2d/Ci2 = 1,
       and the model, which reads its ratios from the cells, loses its
       peak SNDR (about 72 dB with ideal parameters).
     - covered by the fault run of sndr_peak

Findings of the cost and margin review
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix and coverage
     - Status
   * - 1
     - CI cost: 326 CPU minutes, mostly five 144-cycle DC runs, which
       would not land on two cores.
     - As R1.
     - open (mod_dc_cost, ci_cost)
   * - 2
     - Settling 325.8 ns at ss, 1.08 V, 105 C against 340 ns.
     - The crossings page (`make crossings`) runs integ1_step at the
       crossings; at the CI corners the extracted core settles in 80.9 to
       164.9 ns (signoff sim, trim and step benches before the CI run).
     - CI corners within 25 % margin; crossings on the crossings page
   * - 3
     - Noise 23.28 to 23.54 µV against 25, far from 18.
     - OTA1's loads, sinks and boosters moved to long channels from their
       own diode, and the tail to 40 µA: 20.3 to 21.1 µV at the CI
       corners (noise bench, schematic, 105 C). A larger pair gave 19.0 to
       19.6 µV but lost the phi1 loop's unity crossing at ss_cold. The
       noise bench now holds OTA1 inside the extracted core, phi2 held,
       with its own switches, trim DAC, CMFB and wiring: 19.3 to 19.7 µV.
     - met, and under the 20 µV aim on the extracted core
   * - 4
     - cmp_threshold misses 5 mV at ss, 1.08 V, 105 C (8.48 mV).
     - The pairs' drains sat in triode there. Loads at W/L = 1 in the
       resized comparator lift them: 0.24 mV at ss, 1.08 V, 105 C and at
       most 0.36 mV over the crossings (make crossings, schematic).
     - met at the crossings
   * - 5
     - The offset budget at ff_hot.
     - As R2.
     - trim part fixed
   * - 6
     - The DC run held CMC through 1 GOhm from an ideal source.
     - mod_dc starts from zero supply with the reset held, with no start
       aid; the row cm_start reads both common modes at the end of every
       phase after 16 cycles against 120 mV.
     - covered by cm_start at the DC run's corners

Review of the shuffled DAC units and the model
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix and coverage
     - Status
   * - S1
     - The model's finite-gain leak: pole 1 − (1 + a1 + g)/gain with the
       step unscaled overstates int1's leak about five times and int2's
       1.7 times.
     - Pole and step factor from the charge at the virtual ground
       (design failure log); tests/test_model.py holds the state
       equations and a case with no input capacitor.
     - fixed; sndr_peak before and after in the design failure log
   * - S2
     - The model's comparators are ideal, and int1's input gain is a1
       alone although the input is sampled on the three DAC units.
     - Trip points of the three preamps on the ladder at the corner
       (model/cmp_trip.sp); input gain a1 times the units' mean. The
       calibration rows keep the worst sample's comparator offset.
     - fixed, in every model bench
   * - S3
     - One record and one noise seed a point leave the peak SNDR
       uncertain by about 1 dB.
     - Ten records a point, forty for the three best, with the standard
       error printed (0.10 to 0.12 dB at the peak).
     - fixed, in model_sndr
   * - S4
     - The model carried a switch for DR5's design error.
     - A patch that cal_tb and its unit test apply to a copy.
     - fixed
   * - S5
     - integ1_step judged settling against x1 at the end of phi2 itself.
     - The same step with phi2 held four times as long gives the settled
       value; the bench prints the error left at the end of the normal
       phi2 and the reference's own drift (design failure log).
     - fixed, in integ1_step at every corner
   * - S6
     - The loop benches read the switched run without a bound on its
       drift, and half of ota1_ac_op could not fail.
     - The loop benches refuse a switched run that drifts over 1 mV in its
       last two cycles and print the drift. The run is read every four
       cycles and stops once the bound holds at two checkpoints in a row,
       at 48 cycles at the latest (24 at tt, 28 at ff_hot and 48 at
       ss_cold, cost page). ota1_ac_op compares only the output common
       mode.
     - fixed, in ota1_ac, ota2_ac, cm_loops and noise
   * - S7
     - The residual after calibration is below the model's quantisation
       on 59 of 60 samples (mean −0.21 mV).
     - Two causes (design failure log): the residual run held the DAC
       units fixed, and the drawn core's units 1 and 3 differ by enough to
       read 0.15 mV low; and single-bit trim weights from code 0 made the
       step from code 31 to 32 0.36 mV instead of 0.52 mV. The residual
       run now takes the rotation's pattern of a zero input, under which
       unit mismatch cancels as in the normal mode, and the weights are
       the steps about code 32. A gain of about 9 % between the switched
       run and the operating points is left, symmetric about code 32.
     - fixed; mean −0.015 mV, sigma 0.054 mV, 37 of 60 negative (make
       offset, offset page)
   * - S8
     - OTA1's part of the mismatch page predates the turned half-step
       cells.
     - make mismatch-bench MISMATCH_BENCH=ota1_offset, about 150 CPU
       minutes.
     - fixed; every one of the 60 samples now reads the same calibration-mode
       offset as the offset page for the same seed, and ota1_offset_spare is
       29.11 steps at worst (ff_hot sample 2)
   * - S9
     - The README's and the datasheet's tables came from a run without
       model figures.
     - Both tables are written from the values of the last whole CI run.
     - fixed by each CI run's tables
   * - S10
     - A pointer clocked on CLK swaps a unit pair inside phi2d.
     - kawmod_dwa's pointer moves at the rise of phi1; its d-to-sel path
       is constrained to 5 ns in the flow.
     - covered by dwa_flow (4.40 ns of slack at the slow library) and by
       dwa_sel on transistors at every corner (0.95 ns at ss_cold, no
       switch edge under REF)
   * - S11
     - Simulation cost: about 1,020 time points a cycle, 390 of them
       forced by the 2 ns limit; without it ss_cold stops on refp.
     - The stop is a long step into a rise of P2 that the kit's OSDI
       models cannot retry from; refp is only the first node checked
       (cost page). mod_dc runs first with reltol 1e-3, vntol 1e-5 and no
       step limit, and a run that stops is run again with the strict
       settings, as a copy whose log is kept apart from the stopped run's
       (kawmod.moddc).
     - open: mod_dc_cost and ci_cost in the pending list
   * - S12
     - clk_gen's operating point converged only through the transient
       fallback.
     - clk_gen starts from a supply ramp with CLK low, as the chip does.
       integ1_step and resonator_g still take the fallback at ss_cold.
     - clk_gen fixed; opfallback_integ1_step in the pending list
   * - S13
     - The shuffled DAC block of the plan: with the units unshuffled, one
       die in five misses 78 dB.
     - kawmod_dwa (RTL, testbenches, flow, planted fault) and DWA in the
       model, the normal mode; sndr_dac_mismatch over the same 20 draws
       in DWA mode, and dc_tone over a sweep of DC inputs.
     - model and logic built; the cells in the transistor modulator and
       the DWA_EN pin not yet (dwa_cells in the pending list)
   * - S14
     - Clock generator hints named its ports (xclk.p1 and the like), which
       are no nodes, so ngspice dropped them with only a warning, in the
       loop rig, cal_cosim and four plain benches.
     - The hints go on the nets that the ports drive; the loop benches
       fail a log that shows a dropped hint, and a unit test refuses a
       bench hint on a port (design failure log).
     - fixed
   * - S15
     - Drawn DAC units differed 0.1 % through bottom-plate tracks beside
       TN; unshuffled, the model's peak SNDR fell to 76.0 dB.
     - Bottom plates cross TP and TN alike; the model takes measured
       weights.
     - fixed; dac_unit_match
