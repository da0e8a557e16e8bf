"""Unit selects of the rotation cells on transistors against the rotation rule."""

import os
import sys

from kawmod import records
from kawmod.records import RecordError

PERIOD = 781.25e-9
CLOCK_START = 100e-9
CYCLES = 14
UNITS = 3

# wrdata order of the bench
SIGNALS = ["clk", "p1", "p2d", "d0", "d1", "d2", "s0", "s1", "s2", "s0b", "s1b", "s2b", "ref1", "ref2"]
ENABLE_UNITS = ["u0a", "u1a", "u2a", "u0b", "u1b", "u2b"]
ENABLES = [f"{unit}.{name}" for unit in ENABLE_UNITS for name in ("dpos", "dposb", "dneg", "dnegb")]

# The REF edge itself moves every enable through two gates, so counting
# starts this long after REF crosses half supply. A select that changes
# later than P2D's rise is caught by the margin figure instead.
ENABLE_SETTLE = 2e-9

# how long after P2D's rise the selects are taken as final
SETTLED_AFTER_P2D = 50e-9


def expected_selects(counts):
    """The selects of each cycle by the rotation rule, pointer from unit 0."""
    pointer = 0
    rows = []
    for count in counts:
        rows.append(tuple(int((unit - pointer) % UNITS < count) for unit in range(UNITS)))
        pointer = (pointer + count) % UNITS
    return rows


def pointers(counts):
    """The pointer each cycle starts from."""
    found = []
    pointer = 0
    for count in counts:
        found.append(pointer)
        pointer = (pointer + count) % UNITS
    return found


def crossings(times, values, level):
    """Interpolated times at which `values` cross `level`, either way."""
    found = []
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) or (before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return found


def rising(times, values, level):
    return [moment for moment in crossings(times, values, level)
            if value_at(times, values, moment + 1e-12) > level]


def value_at(times, values, moment):
    """Linear interpolation of a record at one moment."""
    if moment < times[0] or moment > times[-1]:
        raise RecordError(f"no record at {moment:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    fraction = (moment - times[low]) / (times[high] - times[low])
    return values[low] + fraction * (values[high] - values[low])


def first_between(moments, start, end, what):
    found = [moment for moment in moments if start <= moment <= end]
    if not found:
        raise RecordError(f"no {what} between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return found[0]


def logic(value, vdd):
    return int(value > vdd / 2)


def analyse(rows, vdd, cycles=CYCLES):
    times = [row[0] for row in rows]
    wave = {name: [row[1 + k] for row in rows] for k, name in enumerate(SIGNALS + ENABLES)}
    if times[-1] < CLOCK_START + cycles * PERIOD + 10e-9:
        raise RecordError("record ends before the last cycle's REF phase")
    selects = [f"s{unit}" for unit in range(UNITS)] + [f"s{unit}b" for unit in range(UNITS)]
    codes = [f"d{unit}" for unit in range(UNITS)]

    p1_rises = rising(times, wave["p1"], vdd / 2)
    p1_falls = [moment for moment in crossings(times, wave["p1"], vdd / 2) if moment not in p1_rises]
    p2d_rises = rising(times, wave["p2d"], 0.1 * vdd)
    code_edges = sorted(moment for name in codes for moment in crossings(times, wave[name], vdd / 2))
    select_edges = {name: crossings(times, wave[name], vdd / 2) for name in selects}

    counts, read, delays, margins, windows = [], [], [], [], []
    for cycle in range(cycles):
        start = CLOCK_START + cycle * PERIOD
        fall = first_between(p1_falls, start + PERIOD / 4, start + 3 * PERIOD / 4, "fall of P1")
        p2d = first_between(p2d_rises, fall, start + PERIOD, "rise of P2D")

        bits = [logic(value_at(times, wave[name], p2d), vdd) for name in codes]
        if bits not in ([0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]):
            raise RecordError(f"cycle {cycle}: code {bits} is not a thermometer code")
        counts.append(sum(bits))
        read.append(tuple(logic(value_at(times, wave[name], p2d), vdd) for name in selects))

        # decision to select, each select edge from the code edge before it
        decided = [moment for moment in code_edges if fall <= moment <= p2d]
        for name in selects:
            for moment in select_edges[name]:
                if fall <= moment <= p2d + SETTLED_AFTER_P2D:
                    earlier = [edge for edge in decided if edge <= moment]
                    delays.append(moment - (earlier[-1] if earlier else fall))

        # last moment any select is outside 10 % of its final rail
        settled = p2d + SETTLED_AFTER_P2D
        last = start
        for name in selects:
            final = vdd * logic(value_at(times, wave[name], settled), vdd)
            for k, moment in enumerate(times):
                if start <= moment <= settled and abs(wave[name][k] - final) > 0.1 * vdd:
                    last = max(last, moment)
        margins.append(p2d - last)
        windows.append(p2d)

    expected = expected_selects(counts)
    differing = sum(1 for want, got in zip(expected, read)
                    if got != want + tuple(1 - bit for bit in want))

    visited = set(zip(pointers(counts), counts))
    missing = [(pointer, count) for pointer in range(UNITS) for count in range(UNITS + 1)
               if (pointer, count) not in visited]
    if missing:
        raise RecordError(f"the codes {counts} leave out pointer and count {missing}")
    if not delays:
        raise RecordError("no select edge after a decision")

    return {
        "counts": counts,
        "selections_differing": differing,
        "decision_to_sel_ns": max(delays) * 1e9,
        "sel_before_p2d_margin_ns": min(margins) * 1e9,
        "ref_high_transitions": ref_high_transitions(times, wave, vdd),
    }


def ref_high_transitions(times, wave, vdd):
    """Crossings of any bottom-plate switch enable while its REF is high, past the REF edge."""
    total = 0
    for side, units in (("ref1", ENABLE_UNITS[:3]), ("ref2", ENABLE_UNITS[3:])):
        edges = crossings(times, wave[side], vdd / 2)
        rises = rising(times, wave[side], vdd / 2)
        if not rises:
            raise RecordError(f"{side} never rises")
        for rise in rises:
            ends = [moment for moment in edges if moment > rise]
            end = ends[0] if ends else times[-1]
            for unit in units:
                for name in ("dpos", "dposb", "dneg", "dnegb"):
                    total += sum(1 for moment in crossings(times, wave[f"{unit}.{name}"], vdd / 2)
                                 if rise + ENABLE_SETTLE <= moment <= end)
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = records.read_columns(os.path.join(folder, "dwa_sel_waves.txt"), len(SIGNALS) + len(ENABLES))
    figures = analyse(rows, vdd)
    print(f"cycles_checked = {len(figures['counts'])}")
    print(f"selections_differing = {figures['selections_differing']}")
    print(f"decision_to_sel_ns = {figures['decision_to_sel_ns']:.3f}")
    print(f"sel_before_p2d_margin_ns = {figures['sel_before_p2d_margin_ns']:.3f}")
    print(f"ref_high_transitions = {figures['ref_high_transitions']}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        print(f"dwa_sel post: {problem}", file=sys.stderr)
        sys.exit(1)
