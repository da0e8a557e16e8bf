"""Command benches of the model: SNDR, agreement with the transistors and calibration."""

import os
import sys
from pathlib import Path

import numpy as np

from kawmod import calbench, dcmean, model, moddc, modelparams, spectrum
from kawmod.loopbench import BenchError
from kawmod.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

# Conversion record: 2**14 samples, a sine at bin 37 (2.89 kHz), so that the
# second and third harmonics fall in band; the sweep brackets the peak.
# One record's SNDR scatters by 0.6 to 1 dB from seed to seed near the
# peak, so each point of the sweep sums ten records, and the three best
# points are measured again on forty, for a standard error under 0.2 dB.
CYCLES = 16384
SIGNAL_BIN = 37
AMPLITUDES_DBFS = (-40, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5)
NOISE_SEED = 1
SWEEP_SEEDS = tuple(range(1, 11))
PEAK_SEEDS = tuple(range(1, 41))
PEAK_POINTS = 3

# DAC unit mismatch: the kit's MIM matching gives 0.047 % for int1's
# 0.667 pF units; int2's 0.1 pF units scale with 1/sqrt(area). Each draw
# runs in both modes on two seeds a point.
UNIT_SIGMA_INT1 = 0.047e-2
UNIT_SIGMA_INT2 = 0.047e-2 * (0.667 / 0.1) ** 0.5
MISMATCH_SAMPLES = 20
MISMATCH_SEED = 2026
DRAW_SEEDS = (1, 2)
SNDR_LIMIT = 78

# DC inputs for the tone search, in volts: zero and a few millivolts either
# side, 1/3 of a level (vref / 3) and a millivolt around it, where the loop
# itself has bursts, and +-0.25 V. The search runs without thermal noise,
# which would dither the loop and bury a tone below -100 dBFS.
THIRD = 0.5 / 3
TONE_INPUTS = (0.0, 0.002, -0.002, 0.005, -0.005, THIRD, THIRD - 0.001, THIRD + 0.001,
               -THIRD, -THIRD + 0.001, -THIRD - 0.001, 0.25, -0.25)
TONE_CYCLES = 65536

# Transistor record for the agreement row: 16 settling cycles and 48 under
# the triangular mean. The weighted mean's truncation error over 32 cycles
# alone reaches 1 % of full scale, so 48 is the shortest that leaves room,
# and every corner runs it.
DC_INPUT = 0.25
DC_SETTLE = 16
DC_MEAN = 48
PERIOD = 781.25e-9


def corner_parameters(folder, with_g=True, with_units=False):
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    params = modelparams.measure(folder, header, netlist, dict(os.environ), with_g=with_g, with_units=with_units)
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    _, sides = modelparams.swing_limits(folder)
    for name, value in sides.items():
        print(f"{name}_v = {value:.4f}")
    return params


def level_name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):g}".replace(".", "p")


def unit_draws(params):
    """The fixed-seed draws of both integrators' DAC units about their measured weights, as parameter sets."""
    generator = np.random.default_rng(MISMATCH_SEED)
    draws = []
    for _ in range(MISMATCH_SAMPLES):
        drawn = dict(params)
        for unit in (1, 2, 3):
            drawn[f"cu1_{unit}"] = params[f"cu1_{unit}"] * (1 + UNIT_SIGMA_INT1 * generator.standard_normal())
            drawn[f"cu2_{unit}"] = params[f"cu2_{unit}"] * (1 + UNIT_SIGMA_INT2 * generator.standard_normal())
        draws.append(drawn)
    return draws


def tone_name(volts):
    return f"{'m' if volts < 0 else 'p'}{abs(volts) * 1e3:.2f}mv".replace(".", "p")


def largest_tones(folder, params, dwa):
    """The largest in-band tone at each DC input, in dBFS."""
    tones = {}
    for volts in TONE_INPUTS:
        levels = model.record(str(folder), params, 0.0, 1, volts, TONE_CYCLES, NOISE_SEED, dwa)
        tones[volts] = spectrum.largest_tone_dbfs(levels, TONE_CYCLES)
    return tones


def sndr_bench(folder):
    """Peak SNDR over the amplitude sweep, then over DAC unit draws with and without DWA, then DC tones."""
    params = corner_parameters(folder, with_units=True)
    work = folder / "model"
    work.mkdir(exist_ok=True)

    # kawmod drives int1's units straight from the thermometer code, so the
    # nominal sweep runs unshuffled with the units as measured.
    _, sweep = model.sndr_sweep(str(work), params, AMPLITUDES_DBFS, SIGNAL_BIN, CYCLES, SWEEP_SEEDS, dwa=False)
    best = sorted(sweep, key=lambda item: item[1])[-PEAK_POINTS:]
    _, again = model.sndr_sweep(str(work), params, [level for level, _, _ in best], SIGNAL_BIN, CYCLES, PEAK_SEEDS,
                                dwa=False)
    measured_again = {level: (value, scatter) for level, value, scatter in again}
    sweep = [(level, *measured_again.get(level, (value, scatter))) for level, value, scatter in sweep]
    peak = max(value for _, value, _ in sweep)
    for level, value, scatter in sweep:
        print(f"sndr_{level_name(level)}_dbfs_db = {value:.2f}")
        print(f"sndr_{level_name(level)}_dbfs_scatter_db = {scatter:.3f}")
        print(f"sndr_{level_name(level)}_dbfs_records = {len(PEAK_SEEDS if level in measured_again else SWEEP_SEEDS)}")
    peak_level, _, peak_scatter = max(sweep, key=lambda item: item[1])
    print(f"peak_dbfs = {peak_level:g}")
    print(f"sndr_db = {peak:.2f}")
    print(f"sndr_scatter_db = {peak_scatter:.3f}")

    # the peak of each draw over the sweep's points within 1 dB of the nominal peak
    near = [level for level in AMPLITUDES_DBFS if abs(level - peak_level) <= 1.0]
    draws = unit_draws(params)
    results = {}
    for dwa, mode in ((True, ""), (False, "_unshuffled")):
        worst, below, worst_scatter = None, 0, None
        for sample, drawn in enumerate(draws, 1):
            best, points = model.sndr_sweep(str(work), drawn, near, SIGNAL_BIN, CYCLES, DRAW_SEEDS, dwa)
            scatter = max(points, key=lambda item: item[1])[2]
            results[(dwa, sample)] = best
            print(f"sndr_mismatch_{sample}{mode}_db = {best:.2f}")
            if worst is None or best < worst:
                worst, worst_scatter = best, scatter
            below += best < SNDR_LIMIT
        print(f"sndr_mismatch{mode}_worst_db = {worst:.2f}")
        print(f"sndr_mismatch{mode}_worst_scatter_db = {worst_scatter:.3f}")
        print(f"sndr_mismatch{mode}_below_limit = {below}")

    # tones on the draw that the unshuffled DAC hurts most, and with no mismatch
    worst_draw = min(range(1, MISMATCH_SAMPLES + 1), key=lambda sample: results[(False, sample)])
    print(f"tone_draw = {worst_draw}")
    drawn = dict(draws[worst_draw - 1], noise_rms=0.0)
    for label, params_used, dwa in (("", drawn, True), ("_unshuffled", drawn, False),
                                    ("_no_mismatch", dict(params, noise_rms=0.0), True)):
        tones = largest_tones(work, params_used, dwa)
        for volts, value in tones.items():
            print(f"tone{label}_{tone_name(volts)}_dbfs = {value:.2f}")
        print(f"tone{label}_worst_dbfs = {max(tones.values()):.2f}")


def transistor_record(folder):
    """The modulator on transistors at +0.25 V for DC_SETTLE + DC_MEAN cycles: levels in units."""
    stop = (DC_SETTLE + DC_MEAN) * PERIOD
    edits = {
        ".param vin=0": (f".param vin={DC_INPUT}", 1),
        moddc.FAST_TRAN: (f".tran 10n {stop:.6g}", 1),
        "if tend < 112.4u": (f"if tend < {stop - 0.1e-6:.6g}", 1),
        "meas tran supply avg i(vdd) from=12.5u to=112.5u":
            (f"meas tran supply avg i(vdd) from=12.5u to={stop:.6g}", 1),
    }
    _, reruns = moddc.run(folder, "model_dc_transistors", "the modulator on transistors", os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], dict(os.environ), edits)
    print(f"transistor_strict_rerun = {reruns}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = dcmean.read_codes(str(folder / "mod_dc_codes.txt"), vdd)
    return dcmean.sample_levels(rows, vdd, cycles=DC_SETTLE + DC_MEAN)


def dc_bench(folder):
    """Triangular means of the model and of the transistors at +0.25 V, against each other."""
    params = corner_parameters(folder)
    transistors = transistor_record(folder)
    work = folder / "model"
    work.mkdir(exist_ok=True)

    # The transistor run has no noise, so neither has the model here. One
    # record of 64 cycles compiles faster under Icarus than under Verilator.
    quiet = dict(params, noise_rms=0.0)
    levels = model.record(str(work), quiet, 0.0, 1, DC_INPUT, DC_SETTLE + DC_MEAN, NOISE_SEED, simulator="icarus")
    model_mean = model.triangular_mean(levels[DC_SETTLE:])
    transistor_mean = model.triangular_mean(np.array(transistors[DC_SETTLE:]))
    print(f"model_mean_v = {model_mean:.5f}")
    print(f"transistor_mean_v = {transistor_mean:.5f}")
    print(f"model_error_pct = {abs(model_mean - DC_INPUT) / model.FULL_SCALE * 100:.4f}")
    print(f"transistor_error_pct = {abs(transistor_mean - DC_INPUT) / model.FULL_SCALE * 100:.4f}")
    differing = sum(1 for a, b in zip(levels, transistors) if abs(a - b) > 1e-6)
    print(f"cycles_differing = {differing}")
    print(f"agreement_pct = {abs(model_mean - transistor_mean) / model.FULL_SCALE * 100:.4f}")


def worst_cases(corner):
    """The worst mismatch sample's offsets at `corner`, typed in from the committed mismatch results."""
    path = ROOT / "tests" / "cases" / "cal_worst_samples.txt"
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5:
            raise BenchError(f"{path.name} line {number}: expected corner, name, vos1, vos2 and comparator offset")
        if words[0] != corner:
            continue
        try:
            vos1, vos2, comparator = (float(word) * 1e-3 for word in words[2:])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: an offset is not a number")
        cases.append((words[1], vos1, vos2, comparator))
    if not cases:
        raise BenchError(f"{path.name} holds no case for {corner}")
    return cases


def calibration_cases(params, corner):
    """The corner's worst samples and offsets at both ends of the range."""
    cases = []
    for name, vos1, vos2, comparator in worst_cases(corner):
        cases.append(calbench.Case(name, vos1, vos2, comparator))
    return cases + calbench.range_cases(params)


def report(outcomes):
    failures = 0
    for outcome in outcomes:
        wrong = calbench.faults(outcome)
        name = outcome.case.name
        print(f"{name}: code {outcome.code} (nearest {outcome.best_code}), residual "
              f"{outcome.residual * 1e3:.3f} mV, bound {outcome.bound * 1e3:.3f} mV, "
              f"{outcome.cycles} cycles{': ' + '; '.join(wrong) if wrong else ''}")
        print(f"{name}_residual_mv = {outcome.residual * 1e3:.4f}")
        print(f"{name}_cycles = {outcome.cycles}")
        failures += bool(wrong)
    return failures


def cal_bench(folder):
    """The calibration on the model at the corner: cycles to cal_done over its cases."""
    params = corner_parameters(folder, with_g=False)
    work = folder / "model"
    work.mkdir(exist_ok=True)
    outcomes = calbench.run_cases(str(work), params, calibration_cases(params, os.environ["SIGNOFF_CORNER"]),
                                  NOISE_SEED)
    failures = report(outcomes)
    if any(not outcome.done for outcome in outcomes):
        raise BenchError("a calibration never finished")
    print(f"failures = {failures}")
    print(f"cycles = {max(outcome.cycles for outcome in outcomes)}")


def logic_cases(params):
    """Every corner's worst samples, both signs, both ends of the range and half-step boundaries."""
    cases = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        for name, vos1, vos2, comparator in worst_cases(corner):
            cases.append(calbench.Case(f"{corner}_{name}", vos1, vos2, comparator))
    step = (calbench.offset_at(params, 0, 63) - calbench.offset_at(params, 0, 0)) / 63
    for millivolts in (0.0, 0.3, -0.3, 3.0, -3.0, 9.0, -9.0):
        label = f"{'minus' if millivolts < 0 else 'plus'}_{abs(millivolts):g}mv".replace(".", "p")
        cases.append(calbench.Case(label, millivolts * 1e-3))
    # a fifth of a step either side of the point between codes 40 and 41
    between = -(calbench.offset_at(params, 0, 40) + calbench.offset_at(params, 0, 41)) / 2
    cases += [calbench.Case("between_40_41_low", between - 0.2 * step),
              calbench.Case("between_40_41_high", between + 0.2 * step)]
    return cases + calbench.range_cases(params)


# With C2d following the quantizer under CALM (the design review's DR5),
# int2 and the quantizer form a first-order loop and x2's sign stops
# following OTA1's offset, so some of these calibrations must go wrong.
FAULT_OFFSETS_MV = (-2.5, -1.5, -0.7, 0.7, 1.5, 2.5)


def logic_bench(folder):
    """Self-checking bench of kawmod_cal around the model at the typical corner."""
    params = corner_parameters(folder, with_g=False)
    work = folder / "model"
    work.mkdir(exist_ok=True)
    outcomes = calbench.run_cases(str(work), params, logic_cases(params), NOISE_SEED)
    failures = report(outcomes)

    faulty = [calbench.Case(f"c2d_follows_{value:g}mv".replace("-", "minus_").replace(".", "p"), value * 1e-3,
                            fault=True) for value in FAULT_OFFSETS_MV]
    wrong = 0
    for outcome in calbench.run_cases(str(work), params, faulty, NOISE_SEED):
        missed = abs(outcome.residual) > outcome.bound
        wrong += missed
        print(f"{outcome.case.name}: code {outcome.code} (nearest {outcome.best_code}), residual "
              f"{outcome.residual * 1e3:.3f} mV{' (wrong, as expected)' if missed else ''}")
    print(f"c2d_fault_wrong = {wrong}")
    if wrong == 0:
        print("the search with C2d following the quantizer under CALM never went wrong")
        failures += 1
    print(f"cases = {len(outcomes) + len(faulty)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {sum(outcome.unknown for outcome in outcomes)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = {"params": corner_parameters, "sndr": sndr_bench, "dc": dc_bench, "cal": cal_bench, "logic": logic_bench}
    if len(argv) != 1 or argv[0] not in modes:
        print(f"usage: python3 -m kawmod.modelbench {'|'.join(modes)}", file=sys.stderr)
        return 2
    try:
        modes[argv[0]](Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, RecordError, model.ModelError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
