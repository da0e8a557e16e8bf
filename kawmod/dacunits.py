"""Effective weights of int1's three DAC units on transistors.

The command bench dac_units measures them at a corner and compares them with
model/dac_units.txt, the weights that the model takes at that corner. That
table is written by `make dac_units` (python3 -m kawmod.dacunits table) from
the run folders of the same bench.
"""

import os
import re
import sys
from pathlib import Path

from kawmod import offset, records
from kawmod.loopbench import STRICT_SETTINGS, BenchError, run_bench
from kawmod.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac_units.sp"
RECORD = "dac_units.txt"
TABLE = ROOT / "model" / "dac_units.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")

PERIOD = 781.25e-9
VREF = 0.5
UNIT_STEP = VREF / 3
MID_CODE = 32

# D0, D1 and D2 in the two cycles of a pair, one unit high and then two
PATTERNS = {
    "a": ((1, 0, 0), (1, 1, 0)),
    "b": ((0, 0, 1), (0, 1, 1)),
    "c": ((0, 1, 0), (1, 1, 0)),
    "d": ((0, 0, 1), (1, 0, 1)),
}
SEGMENTS = ("a", "b", "c", "d")

# READS must stay even. offset.offset() drops the first read, and a slope
# over an odd count of reads spans whole pairs, where the toggling unit
# cancels. RST1 holds one whole cycle after the phi2 of the last read, and
# the DAC bits change 200 ns into phi1, long after P2D has fallen.
READS = 4
RELEASE = 9.75e-9
RESET = 429.75e-9
BIT_CHANGE = 200e-9
STOP = 420e-9
EDGE = 1e-9

# The fast pair (reltol 1e-3, 20 ns) moved the units by up to 0.009 % and
# kawmod's offset by 0.017 mV against the strict one at tt on the drawn core,
# three times the resolution that the units need. With the strict pair the
# schematic core's equal units read within 0.0001 % of each other.
SETTINGS = STRICT_SETTINGS


def release_cycles():
    return [1 + k * (READS + 1) for k in range(len(SEGMENTS))]


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.3f}n {level:g}" for time, level in points) + ")"


def steps(levels, times):
    """PWL of a level that takes levels[k + 1] at times[k], with 1 ns edges."""
    points = [(0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + EDGE, after)]
    return pwl(points)


def pattern_of_cycle(cycle):
    """The DAC bits that the phi2 of `cycle` applies."""
    starts = release_cycles()
    start = max([first for first in starts if first <= cycle], default=starts[0])
    return PATTERNS[SEGMENTS[starts.index(start)]][(cycle - start) % 2]


def stop_time():
    return (release_cycles()[-1] + READS - 1) * PERIOD + STOP


def stimulus(vdd, settings=SETTINGS):
    """RST1, D0 to D2 and .tran of the run, one segment a pattern."""
    starts = release_cycles()
    releases = [first * PERIOD + RELEASE for first in starts]
    rises = [(first + READS - 1) * PERIOD + RESET for first in starts]

    reset = [(0, vdd), (releases[0] - EDGE, vdd), (releases[0], 0)]
    for rise, release in zip(rises, releases[1:]):
        reset += [(rise, 0), (rise + EDGE, vdd), (release - EDGE, vdd), (release, 0)]
    lines = [f"vrst rst 0 {pwl(reset)}"]

    cycles = range(starts[-1] + READS)
    changes = [cycle * PERIOD + BIT_CHANGE for cycle in cycles[1:]]
    for bit in range(3):
        levels = [pattern_of_cycle(cycle)[bit] * vdd for cycle in cycles]
        lines.append(f"vd{bit} d{bit} 0 {steps(levels, changes)}")

    reltol, limit = settings
    lines.append(f".option reltol={reltol:g}")
    lines.append(f".tran 1n {stop_time() * 1e9:.3f}n 0 {limit * 1e9:g}n")
    return lines


def segment_offsets(folder, vdd):
    """Offset reading of each segment by name, from the run's x1 record."""
    rows = records.read_columns(str(Path(folder) / RECORD), 5)
    if rows[-1][0] < stop_time() - EDGE:
        raise RecordError(f"the record ends at {rows[-1][0]:.4g} s, before the run's end at {stop_time():.4g} s")
    found = offset.runs(rows, vdd, calibrating=False)
    if len(found) != len(SEGMENTS):
        raise RecordError(f"the record holds {len(found)} segments, not {len(SEGMENTS)}")
    offsets = {}
    for name, (code, reads) in zip(SEGMENTS, found):
        if code != MID_CODE:
            raise RecordError(f"segment {name} ran at trim code {code}, not {MID_CODE}")
        if len(reads) != READS:
            raise RecordError(f"segment {name} has {len(reads)} reads, not {READS}")
        offsets[name] = offset.offset(reads)
    return offsets


def solve(offsets):
    """Unit deviations delta_1 to delta_3 from their mean weight.

    A unit held high moves the reading by +(Vref/3) c_k and one held low by
    the opposite, so a and b differ by 2 (Vref/3) (delta_1 - delta_3), and c
    and d likewise for unit 2 against unit 3. The reading is input-referred
    through Cs1/Ci1 = 1/4 as drawn, so each weight carries that ratio's
    error, a fraction of a percent of itself.
    """
    first = (offsets["a"] - offsets["b"]) / (2 * UNIT_STEP)
    second = (offsets["c"] - offsets["d"]) / (2 * UNIT_STEP)
    third = -(first + second) / 3
    return [first + third, second + third, third]


def measure(folder, header, netlist, environment, settings=SETTINGS):
    """Simulate the bench in `folder`; return the unit weights (mean 1) and the figures to print."""
    vdd = float(environment["SIGNOFF_VDD"])
    log = run_bench(Path(folder), "dac_units", "int1 DAC unit weights", DECK, header, netlist, environment,
                    stimulus(vdd, settings))
    offsets = segment_offsets(folder, vdd)
    deltas = solve(offsets)
    found = {f"unit{unit}_pct": delta * 100 for unit, delta in enumerate(deltas, 1)}
    found["unit_spread_pct"] = max(abs(delta) for delta in deltas) * 100
    # what kawmod's own pattern at zero input (unit 1 high, unit 3 low) adds
    found["unit_offset_mv"] = (offsets["a"] - offsets["b"]) / 2 * 1e3
    seconds = cpu_seconds(log)
    if seconds is not None:
        found["unit_cpu_s"] = seconds
    return [1 + delta for delta in deltas], found


def cpu_seconds(log):
    found = re.search(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    return float(found[1]) if found else None


def table_text(runs):
    """model/dac_units.txt from {corner: bench log text} of dac_units runs."""
    lines = ["# int1's DAC unit deviations from their mean weight, in percent, at each",
             "# corner, which the model takes as cu1_1 to cu1_3.",
             "# Generated by `make dac_units` (python3 -m kawmod.dacunits table) from the",
             "# run folders of signoff sim signoff/kawmodulator.toml dac_units; do not edit.",
             "# corner unit1_pct unit2_pct unit3_pct"]
    for corner in CORNERS:
        if corner not in runs:
            raise RecordError(f"no dac_units run at {corner}")
        found = {}
        for line in runs[corner].splitlines():
            match = re.fullmatch(r"(unit[123]_pct) = (\S+)", line.strip())
            if match:
                found[match[1]] = float(match[2])
        missing = [f"unit{unit}_pct" for unit in (1, 2, 3) if f"unit{unit}_pct" not in found]
        if missing:
            raise RecordError(f"the dac_units run at {corner} prints no {', '.join(missing)}")
        lines.append(f"{corner} " + " ".join(f"{found[f'unit{unit}_pct']:.7g}" for unit in (1, 2, 3)))
    return "\n".join(lines) + "\n"


def committed(corner, path=TABLE):
    """The unit weights (mean 1) that the model takes at `corner`, from model/dac_units.txt."""
    if not Path(path).exists():
        raise RecordError(f"no table {path}")
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4:
            raise RecordError(f"{path} line {number}: expected a corner and three weights")
        if fields[0] == corner:
            try:
                deviations = [float(field) / 100 for field in fields[1:]]
            except ValueError:
                raise RecordError(f"{path} line {number}: not a number")
            if abs(sum(deviations)) > 1e-8:
                raise RecordError(f"{path} line {number}: the deviations do not sum to zero")
            return [1 + deviation for deviation in deviations]
    raise RecordError(f"{path} has no row for the corner {corner}")


def bench():
    """The command bench: the units at the run's corner, and their difference from the model's table."""
    environment = dict(os.environ)
    folder = Path(environment["SIGNOFF_DIR"])
    weights, found = measure(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment)
    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    model = committed(environment["SIGNOFF_CORNER"])
    # The table holds seven significant digits, so a difference under
    # 1e-6 % is its rounding and reads as zero.
    print(f"model_weight_error_pct = {max(abs(a - b) for a, b in zip(weights, model)) * 100:.6f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["table"] and len(argv) == 2:
            spec = Path(argv[1])
            runs = {}
            for corner in CORNERS:
                log = spec / corner / "command.log"
                if not log.exists():
                    raise RecordError(f"no log {log}")
                runs[corner] = log.read_text(errors="replace")
            sys.stdout.write(table_text(runs))
        elif not argv:
            bench()
        else:
            print("usage: python3 -m kawmod.dacunits [table SPEC_FOLDER/dac_units]", file=sys.stderr)
            return 2
    except (BenchError, RecordError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
