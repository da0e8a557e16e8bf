"""Settling time of the first integrator's output within one phi2."""

import os
import sys

from kawmod import records
from kawmod.records import RecordError

TOLERANCE = 1e-3


def read_columns(path, count):
    rows = records.read_columns(path, count)
    if len(rows) < 10:
        raise RecordError("record too short")
    return rows


def crossings(times, values, level, rising):
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return found


def settling(rows, vdd, tolerance=TOLERANCE):
    """Return (settle time after the last P2D rise, step size) of the output.

    The final value is the output just before P2 falls. The step is taken
    from the output held at the P2 rise, because the top plates already
    disturb it in the 3 ns before P2D, and the time counts from the P2D rise.
    """
    times = [row[0] for row in rows]
    output = [row[1] for row in rows]
    starts = crossings(times, [row[2] for row in rows], vdd / 2, rising=True)
    if not starts:
        raise RecordError("no rising edge of P2D")
    start = starts[-1]
    ends = [t for t in crossings(times, [row[3] for row in rows], vdd / 2, rising=False)
            if t > start]
    if not ends:
        raise RecordError("P2 does not fall after the last P2D rise")
    end = ends[0]

    opens = [t for t in crossings(times, [row[3] for row in rows], vdd / 2, rising=True)
             if t <= start]
    if not opens:
        raise RecordError("P2 does not rise before the last P2D rise")
    held = [x for t, x in zip(times, output) if t <= opens[-1]]

    window = [(t, x) for t, x in zip(times, output) if start <= t <= end]
    if len(window) < 10:
        raise RecordError("too few points in phi2")
    initial = held[-1]
    final = window[-1][1]
    step = final - initial
    if step == 0:
        raise RecordError("the output did not move")
    band = abs(step) * tolerance
    last_outside = start
    for t, x in window:
        if abs(x - final) > band:
            last_outside = t
    return last_outside - start, step


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = read_columns(os.path.join(folder, "integ1_step.txt"), 3)
    settle, step = settling(rows, vdd)
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"integ1_step post: {problem}", file=sys.stderr)
        sys.exit(1)
