"""Weighted mean of the modulator's output code against the ideal DC level."""

import os
import sys

from kawmod import records
from kawmod.records import RecordError

PERIOD = 781.25e-9
SETTLE_CYCLES = 16
MEAN_CYCLES = 128
FULL_SCALE = 0.5
REFERENCE = 0.5

# Sample 200 ns into phi2, long after the latch has decided
SAMPLE_OFFSET = PERIOD / 2 + 200e-9


def read_codes(path, vdd):
    """Read an ngspice wrdata file of v(d0) v(d1) v(d2) and return (time, bits)."""
    return [tuple(row) for row in records.read_columns(path, 3)]


def sample_levels(rows, vdd, cycles=SETTLE_CYCLES + MEAN_CYCLES):
    """Quantizer level v in {-1, -1/3, 1/3, 1} each cycle, from the thermometer bits."""
    times = [row[0] for row in rows]
    if times[-1] < (cycles - 1) * PERIOD + SAMPLE_OFFSET:
        raise RecordError("record ends before the last cycle")
    levels = []
    index = 0
    for cycle in range(cycles):
        moment = cycle * PERIOD + SAMPLE_OFFSET
        while times[index] < moment:
            index += 1
        bits = []
        for voltage in rows[index][1:]:
            if voltage > 0.8 * vdd:
                bits.append(1)
            elif voltage < 0.2 * vdd:
                bits.append(0)
            else:
                raise RecordError(f"cycle {cycle}: undecided bit at {voltage:.3f} V")
        if bits not in ([0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]):
            raise RecordError(f"cycle {cycle}: code {bits} is not a thermometer code")
        levels.append(sum(bits) * 2 / 3 - 1)
    return levels


def triangular_mean(values):
    """Mean under a triangular window, which cancels the first-order ripple of the loop."""
    count = len(values)
    if count < 2:
        raise RecordError("too few samples for a weighted mean")
    weights = [min(k + 1, count - k) for k in range(count)]
    return sum(w * v for w, v in zip(weights, values)) / sum(weights)


def error_pct(levels, vin):
    """Weighted mean output against the ideal, in percent of the 0.5 V full scale."""
    kept = levels[SETTLE_CYCLES:SETTLE_CYCLES + MEAN_CYCLES]
    if len(kept) != MEAN_CYCLES:
        raise RecordError(f"expected {MEAN_CYCLES} cycles after settling, got {len(kept)}")
    mean = triangular_mean(kept)
    return abs(mean * REFERENCE - vin) / FULL_SCALE * 100, mean


def read_common_modes(path):
    """Read an ngspice wrdata file of both integrators' common modes against VCMO."""
    return [tuple(row) for row in records.read_columns(path, 2)]


def phase_end_common_modes(rows, first=SETTLE_CYCLES, cycles=SETTLE_CYCLES + MEAN_CYCLES, lead=5e-9):
    """Largest |common mode| of either integrator at the end of each phase, in volts.

    CLK rises at k x PERIOD, so phi2 ends just before it and phi1 just
    before k + 1/2; the value read is the last point `lead` before each end,
    from cycle `first` on.
    """
    times = [row[0] for row in rows]
    ends = []
    for cycle in range(first, cycles):
        ends += [cycle * PERIOD - lead, (cycle + 0.5) * PERIOD - lead]
    if times[-1] < ends[-1]:
        raise RecordError("common-mode record ends before the last phase")
    worst = 0.0
    index = 0
    for moment in ends:
        while index + 1 < len(times) and times[index + 1] <= moment:
            index += 1
        if times[index] > moment:
            raise RecordError("common-mode record starts after the first phase end")
        worst = max(worst, *(abs(value) for value in rows[index][1:]))
    return worst


def report(folder, vdd, vin):
    """The figure lines of one DC run from the records that mod_dc.sp wrote in `folder`."""
    rows = read_codes(os.path.join(folder, "mod_dc_codes.txt"), vdd)
    error, mean = error_pct(sample_levels(rows, vdd), vin)
    modes = read_common_modes(os.path.join(folder, "mod_dc_cm.txt"))
    return [f"mean_level = {mean:.5f}",
            f"error_pct = {error:.4f}",
            f"cm_at_16_mv = {phase_end_common_modes(modes, cycles=SETTLE_CYCLES + 1) * 1e3:.2f}",
            f"cm_error_mv = {phase_end_common_modes(modes) * 1e3:.2f}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    print("\n".join(report(folder, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VIN"]))))


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"mod_dc post: {problem}", file=sys.stderr)
        sys.exit(1)
