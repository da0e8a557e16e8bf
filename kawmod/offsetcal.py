"""Offset after calibration on transistors, one mismatch sample a run.

OTA1's offset in calibration mode comes from integ1 on transistors, the trim
weights and OTA2's offset from operating points, the model's calibration
searches with them, and integ1 in normal mode with each searched code gives
the offset that is left.
"""

import os
import sys
from pathlib import Path

from kawmod import calbench, model, modelparams, offset, records
from kawmod.loopbench import FAST_SETTINGS, BenchError, run_bench, strict_if_stopped
from kawmod.modelbench import NOISE_SEED, worst_cases
from kawmod.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"
PERIOD = 781.25e-9

# Residual run: the first release ends the calibration run's start, and each
# searched code then gets one segment of four cycles. x1 is read at mid phi1
# four times after each release, and reads 1 and 3 span two updates, one
# with the toggling DAC unit high and one low, so that it cancels.
FIRST_RELEASE = 791e-9
SEGMENT = 4 * PERIOD
RESET_AFTER_RELEASE = 3 * PERIOD + 420e-9
CODE_AFTER_RESET = 20e-9
RECORD_AFTER_RELEASE = 3 * PERIOD + 450e-9
MID_CODE = 32

# The fast settings move the residual by about 0.02 mV against the strict
# ones, at two fifths of the time.


# The input common mode of the specification; the design review's runs at
# its ends set the parameter input_cm.
INPUT_CM = 0.6


def deck(folder, name, path, extra=()):
    input_cm = float(os.environ.get("SIGNOFF_INPUT_CM", INPUT_CM))
    return run_bench(folder, name, "offset after calibration", path, os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], dict(os.environ), [f".param input_cm={input_cm:g}", *extra])


def calibration_offset(folder, vdd):
    """OTA1's offset in calibration mode at the mid code, as the calibration integrates it."""
    deck(folder, "offset_before", BENCHES / "offset_before.sp")
    found = offset.runs(records.read_columns(str(folder / "offset_before.txt"), 5), vdd)
    if [code for code, _ in found] != [MID_CODE]:
        raise RecordError(f"the calibration-mode run applied codes {[code for code, _ in found]}, not {MID_CODE}")
    return offset.offset(found[0][1])


def operating_points(folder):
    """Trim bit weights, the half-step shift and OTA2's offset from operating points."""
    found = modelparams.trim_and_ota2(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                      dict(os.environ), "offset")
    trim = {name: found[name] for name in [f"w{bit}" for bit in range(6)] + ["shift"]}
    return trim, found["vos2"]


def stimulus(codes, vdd, settings=FAST_SETTINGS):
    """RST1, CALM, trim pins and .tran of the residual run, one segment a code."""
    def pwl(points):
        return "pwl(" + " ".join(f"{time * 1e9:.3f}n {level:g}" for time, level in points) + ")"

    releases = [FIRST_RELEASE + k * SEGMENT for k in range(len(codes))]
    reset = [(0, vdd), (FIRST_RELEASE - 1e-9, vdd), (FIRST_RELEASE, 0)]
    changes = [700e-9]
    for release in releases[1:]:
        rise = release - SEGMENT + RESET_AFTER_RELEASE
        reset += [(rise, 0), (rise + 1e-9, vdd), (release - 1e-9, vdd), (release, 0)]
        changes.append(rise + CODE_AFTER_RESET)

    lines = [f"vrst rst 0 {pwl(reset)}", f"vcalm calm_s 0 {pwl([(0, vdd), (700e-9, vdd), (701e-9, 0)])}"]
    for bit in range(6):
        levels = [(MID_CODE >> bit) & 1] + [(code >> bit) & 1 for code in codes]
        points = [(0, levels[0] * vdd)]
        for change, before, after in zip(changes, levels, levels[1:]):
            points += [(change, before * vdd), (change + 1e-9, after * vdd)]
        lines.append(f"vt{bit} t{bit}_s 0 {pwl(points)}")
    reltol, limit = settings
    lines.append(f".option reltol={reltol:g}")
    lines.append(f".tran 1n {(releases[-1] + RECORD_AFTER_RELEASE) * 1e9:.0f}n 0 {limit * 1e9:g}n")
    return lines


def residuals(folder, vdd, codes):
    """OTA1's offset in normal mode with each of `codes` on the trim, DAC units included.

    Returns the offsets by code and whether the run needed the strict settings.
    """
    def simulate(settings):
        deck(folder, "offset_after", BENCHES / "offset_residual.sp", stimulus(codes, vdd, settings))

    _, strict = strict_if_stopped(folder, "offset_after", simulate)
    rows = records.read_columns(str(folder / "offset_residual.txt"), 5)
    found = offset.runs(rows, vdd, calibrating=False)
    if [code for code, _ in found] != list(codes):
        raise RecordError(f"the residual run applied codes {[code for code, _ in found]}, not {list(codes)}")
    return {code: -(reads[3] - reads[1]) / 2 * offset.CAPACITOR_RATIO for code, reads in found}, strict


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]

    trim, vos2 = operating_points(folder)
    vos_cal = calibration_offset(folder, vdd)
    vos_normal = vos_cal - trim["shift"]

    # The comparator is not in the integ1 run, and its offset comes from a
    # clocked ramp that is too long for each sample, so the search runs with
    # the corner's worst middle threshold from the mismatch results at both
    # signs, and the larger residual stands.
    comparator = max(abs(case[3]) for case in worst_cases(corner))
    params = dict(model.IDEAL, noise_rms=20e-6) | trim | {"vos1_mid": vos_normal}
    cases = [calbench.Case("plus", vos_normal, vos2, comparator),
             calbench.Case("minus", vos_normal, vos2, -comparator)]
    work = folder / "model"
    work.mkdir(exist_ok=True)
    outcomes = calbench.run_cases(str(work), params, cases, NOISE_SEED)
    codes = sorted({outcome.code for outcome in outcomes})

    print(f"vos_cal_mv = {vos_cal * 1e3:.4f}")
    print(f"vos_mv = {vos_normal * 1e3:.4f}")
    print(f"step_mv = {trim['w0'] * 1e3:.4f}")
    print(f"shift_mv = {trim['shift'] * 1e3:.4f}")
    print(f"vos2_mv = {vos2 * 1e3:.4f}")
    print(f"nearest_code = {outcomes[0].best_code}")
    for outcome in outcomes:
        print(f"code_{outcome.case.name} = {outcome.code}")
        if not outcome.done or outcome.cycles != calbench.EXPECTED_CYCLES:
            raise BenchError(f"the search with the comparator offset {outcome.case.name} did not finish")

    left_by_code, strict = residuals(folder, vdd, codes)
    print(f"residual_strict = {int(strict)}")
    terms = {}
    for code in codes:
        left = left_by_code[code]
        predicted = calbench.offset_at(params, vos_normal, code)
        terms[code] = (left, predicted)
        print(f"residual_code{code}_mv = {left * 1e3:.4f}")
        print(f"quantisation_code{code}_mv = {predicted * 1e3:.4f}")
        print(f"dac_and_trim_code{code}_mv = {(left - predicted) * 1e3:.4f}")

    worst = max(codes, key=lambda code: abs(terms[code][0]))
    left, predicted = terms[worst]
    print(f"worst_code = {worst}")
    print(f"quantisation_mv = {predicted * 1e3:.4f}")
    print(f"dac_and_trim_mv = {(left - predicted) * 1e3:.4f}")
    print(f"offset_mv = {abs(left) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RecordError, model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
