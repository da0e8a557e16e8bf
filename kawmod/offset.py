"""OTA1 offset from integ1 in calibration mode, and the trim range left around it."""

import os
import sys

from kawmod import records
from kawmod.records import RecordError
from kawmod.settle import crossings

# Ci1/Cs1, 12 units against 3
CAPACITOR_RATIO = 4.0
MID_CODE = 32
TOP_CODE = 63

# x1 is read this many cycles after each reset release before the slope
# counts, because the release itself steps x1 by the offset on the
# virtual-ground capacitance.
SKIPPED_READS = 1


def read_columns(path):
    rows = records.read_columns(path, 5)
    if len(rows) < 100:
        raise RecordError("record too short")
    return rows


def sample(times, values, at):
    """Linear interpolation of values at time `at`."""
    for k in range(1, len(times)):
        if times[k] >= at:
            span = times[k] - times[k - 1]
            if span <= 0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (at - times[k - 1]) / span
    raise RecordError("read time beyond the record")


def runs(rows, vdd, calibrating=True):
    """Split the record at the resets into runs of (code, x1 reads at mid phi1).

    A run starts at a fall of RST and ends at its next rise or at the end of
    the record. The code must stay put over the reads of a run, and CALM
    must be high throughout when `calibrating`, low otherwise.
    """
    times = [row[0] for row in rows]
    x1 = [row[1] for row in rows]
    p1 = [row[2] for row in rows]
    rst = [row[3] for row in rows]
    code = [row[4] for row in rows]
    calm = [row[5] for row in rows]

    releases = crossings(times, rst, vdd / 2, rising=False)
    resets = crossings(times, rst, vdd / 2, rising=True)
    rises = crossings(times, p1, vdd / 2, rising=True)
    falls = crossings(times, p1, vdd / 2, rising=False)
    middles = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            middles.append((rise + after[0]) / 2)
    if not releases:
        raise RecordError("RST never falls")

    found = []
    for release in releases:
        later = [reset for reset in resets if reset > release]
        end = later[0] if later else times[-1]
        reads = [t for t in middles if release < t < end]
        if len(reads) < SKIPPED_READS + 3:
            raise RecordError(f"only {len(reads)} reads after the release at {release:.4g} s")
        codes = {round(sample(times, code, t)) for t in reads}
        if len(codes) != 1:
            raise RecordError(f"trim code changes within the run after {release:.4g} s")
        levels = [sample(times, calm, t) > vdd / 2 for t in reads]
        if any(level != calibrating for level in levels):
            raise RecordError(f"CALM {'low' if calibrating else 'high'} in the run after {release:.4g} s")
        found.append((codes.pop(), [sample(times, x1, t) for t in reads]))
    return found


def slope(values):
    """Least-squares change of x1 per cycle, leaving out the first reads."""
    values = values[SKIPPED_READS:]
    count = len(values)
    if count < 3:
        raise RecordError("fewer than three reads for a slope")
    centre = (count - 1) / 2
    mean = sum(values) / count
    return (sum((k - centre) * (v - mean) for k, v in enumerate(values))
            / sum((k - centre) ** 2 for k in range(count)))


def offset(values):
    """Input-referred offset, VGP - VGN at which OTA1's outputs balance.

    Each phi2 moves -Cs1 times the offset onto Ci1 in x1 = OUTP - OUTN.
    """
    return -slope(values) * CAPACITOR_RATIO


def spare_steps(bottom, top, codes=TOP_CODE):
    """Trim steps left between the zero of the offset and each end of the range.

    bottom and top are the offsets at codes 0 and 63. The trim must raise
    the offset with the code. A negative figure means that the offset lies
    outside the range.
    """
    step = (top - bottom) / codes
    if step <= 0:
        raise RecordError("the offset does not rise with the trim code")
    return min(-bottom / step, top / step), step


def figures(rows, vdd):
    """Offsets in mV by code, the one at mid code, the step and the spare steps."""
    offsets = {}
    for code, values in runs(rows, vdd):
        if code in offsets:
            raise RecordError(f"code {code} run twice")
        offsets[code] = offset(values)
    for code in (MID_CODE, 0, TOP_CODE):
        if code not in offsets:
            raise RecordError(f"no run at code {code}")
    spare, step = spare_steps(offsets[0], offsets[TOP_CODE])
    found = {"vos_mv": offsets[MID_CODE] * 1e3}
    for code in sorted(offsets):
        found[f"vos_code{code}_mv"] = offsets[code] * 1e3
    found["step_mv"] = step * 1e3
    found["spare_steps"] = spare
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = read_columns(os.path.join(folder, "ota1_offset.txt"))
    for name, value in figures(rows, vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"ota1_offset post: {problem}", file=sys.stderr)
        sys.exit(1)
