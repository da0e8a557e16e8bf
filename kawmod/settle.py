"""Settling of the first integrator's output within one phi2."""

import os
import sys

from kawmod import records
from kawmod.records import RecordError

TOLERANCE = 1e-3

# The held phi2 must last this many normal phi2s, and over its last normal
# phi2 x1 may move by no more than this share of the settling band.
HOLD_PHASES = 3
SETTLED_SHARE = 0.1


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


def value_at(times, values, when):
    for k in range(1, len(times)):
        if times[k] >= when:
            span = times[k] - times[k - 1]
            fraction = (when - times[k - 1]) / span if span else 1.0
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise RecordError("the record ends before the normal phi2 would")


def settling(rows, vdd, tolerance=TOLERANCE):
    """Settling of the step in a phi2 that is held to the end of the record.

    Returns a dict with the settle time after the P2D rise, the step, the
    error at the end of the normal phi2 as a share of the step, the drift
    of the reference over its last normal phi2 as a share of the step, and
    the normal window from the P2D rise to the end of phi2.

    The settled reference is the output at the end of the held phi2. The
    normal phi2 would end one clock period after the previous phi2 did, and
    the record is the normal one up to then. The step is taken from the
    output held at the P2 rise, because the top plates already disturb it
    in the 3 ns before P2D, and the time counts from the P2D rise.
    """
    times = [row[0] for row in rows]
    output = [row[1] for row in rows]
    phase2 = [row[3] for row in rows]
    starts = crossings(times, [row[2] for row in rows], vdd / 2, rising=True)
    if not starts:
        raise RecordError("no rising edge of P2D")
    start = starts[-1]
    if any(t > start for t in crossings(times, phase2, vdd / 2, rising=False)):
        raise RecordError("P2 falls after the last P2D rise, so phi2 is not held to the end of the record")

    opens = [t for t in crossings(times, phase2, vdd / 2, rising=True) if t <= start]
    if len(opens) < 2:
        raise RecordError("need a full phi2 before the step to time the normal one")
    closes = [t for t in crossings(times, phase2, vdd / 2, rising=False) if opens[-2] < t < opens[-1]]
    if not closes:
        raise RecordError("P2 does not fall between the two phi2s before the step")
    length = closes[0] - opens[-2]
    end = opens[-1] + length
    if times[-1] < opens[-1] + HOLD_PHASES * length:
        raise RecordError(f"phi2 is held for {(times[-1] - opens[-1]) / length:.1f} normal phi2s, "
                          f"fewer than {HOLD_PHASES}")

    held = [x for t, x in zip(times, output) if t <= opens[-1]]
    window = [(t, x) for t, x in zip(times, output) if t >= start]
    if len([t for t, _ in window if t <= end]) < 10:
        raise RecordError("too few points in phi2")
    initial = held[-1]
    final = output[-1]
    step = final - initial
    if step == 0:
        raise RecordError("the output did not move")
    band = abs(step) * tolerance

    tail = [x for t, x in window if t >= times[-1] - length]
    drift = max(abs(x - final) for x in tail)
    if drift > SETTLED_SHARE * band:
        raise RecordError(f"the held phi2 has not settled: x1 moves {drift / abs(step) * 100:.4f} % of the step "
                          f"over its last normal phi2, more than {SETTLED_SHARE * tolerance * 100:g} %")

    last_outside = start
    for t, x in window:
        if abs(x - final) > band:
            last_outside = t
    error = (value_at(times, output, end) - final) / step
    return {"settle": last_outside - start, "step": step, "end_error": error,
            "drift": drift / abs(step), "window": end - start}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = read_columns(os.path.join(folder, "integ1_step.txt"), 3)
    found = settling(rows, vdd)
    print(f"step_mv = {found['step'] * 1e3:.2f}")
    print(f"settle_ns = {found['settle'] * 1e9:.1f}")
    print(f"end_error_pct = {found['end_error'] * 100:.4f}")
    print(f"reference_drift_pct = {found['drift'] * 100:.5f}")
    print(f"window_ns = {found['window'] * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"integ1_step post: {problem}", file=sys.stderr)
        sys.exit(1)
