"""Command bench cal_cosim: kawmod_cal in Icarus through d_cosim on the transistors."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from kawmod import loopbench, offset, records
from kawmod.loopbench import BenchError
from kawmod.records import RecordError
from kawmod.settle import crossings

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cal_cosim.sp"
LOGIC = ROOT / "rtl" / "kawmod_cal.sv"
RECORD = "cal_cosim.txt"
COLUMNS = ("x1", "p1", "rst1", "code", "calm", "t5", "t4", "x2", "cmp", "rst2")

STEPS = 2
TOP_BIT = 5
FIRST_TRIAL = 1 << TOP_BIT
PERIOD = 781.25e-9
STOP_TIME = 128.325e-6

# The trim is read 100 ns after the clock edge that ends a decide cycle,
# when the bridges' 1 ns edges are long over.
TRIM_READ_DELAY = 100e-9

# the clock generator's ports are top-level nets of the same names in the deck
CLOCK_NETS = {port: port for port in loopbench.CLOCK_GENERATOR_PORTS}

# A step's decision margin is its x1 slope over the standard error of the
# fit; the row cal_cosim_margin asks for 4 or more, as a slope closer to
# zero than that does not tell the offset's sign apart from noise.


def compile_logic(folder):
    """kawmod_cal.vvp in the run folder.

    The module has no timescale of its own, and the Icarus interface of
    d_cosim needs one, so a one-line file ahead of it sets 1 ns / 1 ps.
    """
    (folder / "timescale.v").write_text("`timescale 1ns/1ps\n")
    done = subprocess.run(["iverilog", "-g2012", "-o", "kawmod_cal.vvp", "timescale.v", str(LOGIC)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "kawmod_cal.vvp").exists():
        raise BenchError(f"iverilog failed on {LOGIC.name}: {(done.stdout + done.stderr).strip()}")


def integ1_text(netlist):
    """integ1 from spice/, on the int1core that the simulated netlist holds."""
    if not re.search(r"^\.subckt\s+int1core\s", netlist, re.I | re.M):
        raise BenchError("the simulated netlist holds no int1core")
    lines = (ROOT / "spice" / "integ1.sp").read_text().split("\n")
    return "\n".join(line for line in lines if not re.match(r"\s*\.include\b", line, re.I))


def hints(folder, header, netlist, environment):
    """.nodeset lines for the clock generator and the bias cell at the corner."""
    top = [f'.include "{header}"', f'.include "{netlist}"']
    seeds = loopbench.figures(loopbench.run_deck(
        folder, "loop_seed", ["loop_seed: bias levels for the co-simulation", *top,
                              *loopbench.bench_text(loopbench.BENCHES / "loop_seed.sp")], environment))
    bias = [f"bias_{node}" for node in loopbench.BIAS_NODES]
    if missing := [name for name in bias if name not in seeds]:
        raise BenchError(f"loop_seed.log: no value of {', '.join(missing)}")
    supply = float(environment["SIGNOFF_VDD"])
    return [loopbench.clock_nodeset(supply, "xclk", CLOCK_NETS), loopbench.bias_nodeset(seeds, "xbias")]


def read_record(path):
    rows = records.read_columns(path, len(COLUMNS))
    return {name: [row[k] for row in rows] for name, k in
            (("time", 0), *((name, k + 1) for k, name in enumerate(COLUMNS)))}


def fit(values):
    """Slope of x1 per cycle and its standard error, without the first reads."""
    slope = offset.slope(values)
    values = values[offset.SKIPPED_READS:]
    count = len(values)
    centre = (count - 1) / 2
    mean = sum(values) / count
    residuals = [v - mean - slope * (k - centre) for k, v in enumerate(values)]
    spread = sum((k - centre) ** 2 for k in range(count))
    return slope, math.sqrt(sum(r * r for r in residuals) / (count - 2) / spread)


def settled_bit(times, level, at, vdd, what):
    value = offset.sample(times, level, at)
    if vdd * 0.1 < value < vdd * 0.9:
        raise RecordError(f"{what} at {value:.3f} V, {at * 1e6:.3f} us, between the rails")
    return value > vdd / 2


def judge(record, vdd):
    """Per step: trial code, slope, decision and agreement."""
    times = record["time"]
    rows = [[times[k]] + [record[name][k] for name in ("x1", "p1", "rst1", "code", "calm")]
            for k in range(len(times))]
    trials = offset.runs(rows, vdd)
    if len(trials) != STEPS:
        raise RecordError(f"{len(trials)} trials in the record, expected {STEPS}")
    releases = crossings(times, record["rst1"], vdd / 2, rising=False)
    resets = crossings(times, record["rst1"], vdd / 2, rising=True)

    steps = []
    expected = FIRST_TRIAL
    for index, ((code, reads), release) in enumerate(zip(trials, releases)):
        if code != expected:
            raise RecordError(f"step {index + 1} tried code {code}, the search calls for {expected}")
        decided = [reset for reset in resets if reset > release]
        if not decided:
            raise RecordError(f"the record ends before the decision of step {index + 1}")
        read = decided[0] + TRIM_READ_DELAY
        if read > times[-1]:
            raise RecordError(f"the record ends before the trim of step {index + 1} can be read")
        bit = TOP_BIT - index
        level = record[f"t{bit}"]
        kept = settled_bit(times, level, read, vdd, f"trim bit {bit} after step {index + 1}")
        later = [t for t in releases if t > read]
        if settled_bit(times, level, later[0] if later else times[-1], vdd, f"trim bit {bit}") != kept:
            raise RecordError(f"trim bit {bit} changes after its decision in step {index + 1}")

        slope, error = fit(reads)
        rising = slope > 0
        steps.append({"code": code, "reads": len(reads) - offset.SKIPPED_READS, "slope": slope,
                      "error": error, "margin": abs(slope) / error if error else math.inf, "kept": kept, "rising": rising,
                      "agrees": kept == rising})
        expected = (code if kept else code & ~(1 << bit)) | (1 << (bit - 1))
    return steps


def report(steps, cpu_seconds):
    for number, step in enumerate(steps, 1):
        vos = -step["slope"] * offset.CAPACITOR_RATIO
        print(f"step {number}: trial code {step['code']}, x1 slope {step['slope'] * 1e6:+.2f} "
              f"+- {step['error'] * 1e6:.2f} uV a cycle over {step['reads']} reads, offset "
              f"{'below' if vos < 0 else 'above'} zero, bit {TOP_BIT - number + 1} "
              f"{'kept' if step['kept'] else 'cleared'}, {'agrees' if step['agrees'] else 'WRONG'}")
    for number, step in enumerate(steps, 1):
        print(f"trial_code{number} = {step['code']}")
        print(f"slope{number}_uv = {step['slope'] * 1e6:.4f}")
        print(f"slope{number}_error_uv = {step['error'] * 1e6:.4f}")
        print(f"vos{number}_mv = {-step['slope'] * offset.CAPACITOR_RATIO * 1e3:.4f}")
        print(f"offset_sign{number} = {-1 if step['slope'] > 0 else 1}")
        print(f"kept{number} = {int(step['kept'])}")
        print(f"agrees{number} = {int(step['agrees'])}")
    print(f"cpu_minutes = {cpu_seconds / 60:.2f}")
    # an exact fit (a record without noise) prints its margin as 1e6
    print(f"decision_margin = {min(min(step['margin'] for step in steps), 1e6):.2f}")
    print(f"wrong_bits = {sum(not step['agrees'] for step in steps)}")


def with_settings(parts, reltol, limit):
    """The deck with its .tran step limit and reltol set."""
    out = []
    for line in parts:
        if line.lower().startswith(".tran"):
            words = line.split()
            if len(words) != 5:
                raise BenchError(f"cal_cosim.sp: '{line}' is not .tran STEP STOP START LIMIT")
            out += [f".option reltol={reltol:g}", " ".join(words[:4] + [f"{limit * 1e9:g}n"])]
        else:
            out.append(line)
    if len(out) != len(parts) + 1:
        raise BenchError("cal_cosim.sp holds no single .tran line")
    return out


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        environment = dict(os.environ)

        compile_logic(folder)
        parts = [DECK.read_text().split("\n")[0], f'.include "{header}"', f'.include "{netlist}"',
                 integ1_text(netlist.read_text()), *hints(folder, header, netlist, environment),
                 *loopbench.bench_text(DECK)]
        log, strict = loopbench.strict_if_stopped(
            folder, "cal_cosim",
            lambda settings: loopbench.run_deck(folder, "cal_cosim", with_settings(parts, *settings), environment))
        print(f"strict = {int(strict)}")
        end = loopbench.figures(log).get("cal_cosim_end")
        if end is None or end < STOP_TIME * (1 - 1e-6):
            raise BenchError(f"cal_cosim.log: the run stopped at {end} s")
        steps = judge(read_record(folder / RECORD), vdd)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        report(steps, usage.ru_utime + usage.ru_stime)
    except (BenchError, RecordError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
