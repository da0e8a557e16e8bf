"""Offset after calibration on transistors, one mismatch sample a run.

OTA1's offset in calibration mode and the trim step come from integ1 on
transistors, the model's calibration searches with them, and integ1 in normal
mode with the searched code gives the offset that is left.
"""

import os
import sys
from pathlib import Path

from kawmod import calbench, model, offset, records
from kawmod.loopbench import BenchError, run_bench
from kawmod.modelbench import NOISE_SEED, worst_cases
from kawmod.records import RecordError
from kawmod.settle import crossings

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PERIOD = 781.25e-9

# Reads of x1 at mid phi1 in the residual run: cycles 3 to 9, six updates,
# an even count so that the toggling DAC unit cancels
FIRST_READ = 3
LAST_READ = 9


def deck(folder, name, path, extra=()):
    return run_bench(folder, name, "offset after calibration", path, os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], dict(os.environ), extra)


def calibration_offset(folder, vdd):
    """OTA1's offset in calibration mode by trim code (0, 32, 63), and the step."""
    deck(folder, "offset_before", BENCHES / "ota1_offset.sp")
    rows = offset.read_columns(str(folder / "ota1_offset.txt"))
    found = offset.figures(rows, vdd)
    return found["vos_mv"] * 1e-3, found["step_mv"] * 1e-3


def residual(folder, vdd, code):
    """OTA1's offset in normal mode with `code` on the trim, DAC units included."""
    bits = [f".param b{bit}={(code >> bit) & 1}" for bit in range(6)]
    deck(folder, "offset_after", BENCHES / "offset_residual.sp", bits)
    rows = records.read_columns(str(folder / "offset_residual.txt"), 3)
    times = [row[0] for row in rows]
    x1 = [row[1] for row in rows]
    rises = crossings(times, [row[2] for row in rows], vdd / 2, rising=True)
    if len(rises) < LAST_READ + 1:
        raise RecordError(f"only {len(rises)} clock cycles in the residual run")
    first = offset.sample(times, x1, rises[FIRST_READ] + PERIOD / 4)
    last = offset.sample(times, x1, rises[LAST_READ] + PERIOD / 4)
    return -(last - first) / (LAST_READ - FIRST_READ) * offset.CAPACITOR_RATIO


def linear_trim(step, vos_normal):
    """Model parameters of the trim: binary weights of the measured step, half a step down under CALM."""
    params = {f"w{bit}": step * 2 ** bit for bit in range(6)}
    params["shift"] = -step / 2
    params["vos1_mid"] = vos_normal
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    vos_cal, step = calibration_offset(folder, vdd)
    vos_normal = vos_cal + step / 2

    # OTA2's and the comparator's offsets are not drawn on this die by the
    # bench, so the search runs with the corner's worst of each from the
    # mismatch results, at both signs, and the larger residual stands.
    name, _, vos2, comparator = max(worst_cases(corner), key=lambda case: abs(case[2]) + abs(case[3]) / 400)
    params = dict(model.IDEAL, noise_rms=20e-6) | linear_trim(step, vos_normal)
    cases = [calbench.Case("plus", vos_normal, abs(vos2), abs(comparator)),
             calbench.Case("minus", vos_normal, -abs(vos2), -abs(comparator)),
             calbench.Case("clean", vos_normal)]
    work = folder / "model"
    work.mkdir(exist_ok=True)
    outcomes = calbench.run_cases(str(work), params, cases, NOISE_SEED)
    codes = sorted({outcome.code for outcome in outcomes})

    print(f"vos_cal_mv = {vos_cal * 1e3:.4f}")
    print(f"vos_mv = {vos_normal * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"nearest_code = {outcomes[2].best_code}")
    worst = 0.0
    for outcome in outcomes:
        print(f"code_{outcome.case.name} = {outcome.code}")
        if not outcome.done or outcome.cycles != calbench.EXPECTED_CYCLES:
            raise BenchError(f"the search with OTA2 and comparator offsets {outcome.case.name} did not finish")
    for code in codes:
        left = residual(folder, vdd, code)
        predicted = calbench.offset_at(params, vos_normal, code)
        print(f"residual_code{code}_mv = {left * 1e3:.4f}")
        print(f"quantisation_code{code}_mv = {predicted * 1e3:.4f}")
        print(f"dac_and_trim_code{code}_mv = {(left - predicted) * 1e3:.4f}")
        worst = max(worst, abs(left))
        if code == outcomes[2].code:
            print(f"residual_mv = {left * 1e3:.4f}")
            print(f"quantisation_mv = {predicted * 1e3:.4f}")
            print(f"dac_and_trim_mv = {(left - predicted) * 1e3:.4f}")
    print(f"offset_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RecordError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
