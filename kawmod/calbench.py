"""The calibration logic run against the model: one calibration a case."""

import os
import subprocess
from dataclasses import dataclass

from kawmod import model
from kawmod.records import RecordError

ROOT = model.ROOT
SOURCES = [os.path.join(ROOT, "rtl", "kawmod_cal.sv"), os.path.join(ROOT, "model", "kawmod_model.sv"),
           os.path.join(ROOT, "tb", "cal_tb.sv")]
MID_CODE = 32
EXPECTED_CYCLES = 32 + 6 * (1 + 64 + 1)

# Share of OTA2's offset and of the middle comparator's that reaches the
# decision as OTA1 offset (the architecture plan, section Budgets): int2
# integrates 32 cycles of both, while x1 has ramped for 64.
OTA2_SHARE = 0.13
COMPARATOR_SHARE = 1 / 380

# Thermal noise in the decision, as OTA1 offset, at 3 sigma of the 20 uV
# estimate averaged over the ramp
NOISE_ALLOWANCE = 0.08e-3


@dataclass
class Case:
    name: str
    vos1_mid: float
    vos2: float = 0.0
    th_mid: float | None = None
    fault: bool = False


def trip_point(parameters, case):
    """The middle comparator's trip point: the case's own, or else the corner's without mismatch."""
    return parameters["th_mid"] if case.th_mid is None else case.th_mid


@dataclass
class Outcome:
    case: Case
    done: bool
    cycles: int
    code: int
    residual: float
    bound: float
    best_code: int
    rst1_cycles: int
    rst2_cycles: int
    calm_low_early: int
    unknown: int


def offset_at(parameters, vos1_mid, code):
    """OTA1's offset in normal mode with `code` on the trim."""
    return vos1_mid + sum((((code >> bit) & 1) - ((MID_CODE >> bit) & 1)) * parameters[f"w{bit}"]
                          for bit in range(6))


def bound(parameters, case):
    """Half a step plus what OTA2, the comparator and the noise may add."""
    step = (offset_at(parameters, 0, 63) - offset_at(parameters, 0, 0)) / 63
    return step / 2 + OTA2_SHARE * abs(case.vos2) + COMPARATOR_SHARE * abs(trip_point(parameters, case)) + NOISE_ALLOWANCE


def compile_bench(folder, fault):
    executable = os.path.join(folder, "cal_tb_fault.vvp" if fault else "cal_tb.vvp")
    command = ["iverilog", "-g2012", "-s", "cal_tb", "-o", executable]
    sources = list(SOURCES)
    if fault:
        sources[1] = model.patched_model(folder, model.C2D_FOLLOWS_PATCH)
    result = subprocess.run(command + sources, cwd=folder, capture_output=True, text=True)
    if result.returncode or not os.path.exists(executable):
        raise model.ModelError(f"iverilog of the calibration bench failed:\n{result.stdout}{result.stderr}")
    return executable


def read_outcome(path):
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, value = line.split()
                found[name] = int(value)
    except (OSError, ValueError) as problem:
        raise RecordError(f"{path}: {problem}")
    wanted = ("done", "cycles", "code", "rst1_cycles", "rst2_cycles", "calm_low_early", "unknown")
    if missing := [name for name in wanted if name not in found]:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def run_case(folder, executables, parameters, case, seed=1):
    params_path = os.path.join(folder, "params.txt")
    model.write_parameters(parameters, params_path)
    out_path = os.path.join(folder, f"cal_{case.name}.txt")
    if os.path.exists(out_path):
        os.remove(out_path)
    model.simulate(folder, executables[case.fault], params_path,
                   {"seed": seed, "vos1_mid": repr(case.vos1_mid), "vos2": repr(case.vos2),
                    "th_mid": repr(trip_point(parameters, case)), "out": out_path})
    found = read_outcome(out_path)
    code = found["code"]
    best = min(range(64), key=lambda trial: abs(offset_at(parameters, case.vos1_mid, trial)))
    return Outcome(case, bool(found["done"]), found["cycles"], code,
                   offset_at(parameters, case.vos1_mid, code), bound(parameters, case), best,
                   found["rst1_cycles"], found["rst2_cycles"], found["calm_low_early"], found["unknown"])


def run_cases(folder, parameters, cases, seed=1):
    executables = {fault: compile_bench(folder, fault) for fault in {case.fault for case in cases}}
    return [run_case(folder, executables, parameters, case, seed) for case in cases]


def range_cases(parameters):
    """Offsets a fifth of a step inside each end of the trim range."""
    step = (offset_at(parameters, 0, 63) - offset_at(parameters, 0, 0)) / 63
    low = -offset_at(parameters, 0, 0) - 0.2 * step
    high = -offset_at(parameters, 0, 63) + 0.2 * step
    return [Case("range_low_end", low), Case("range_high_end", high)]


def faults(outcome):
    """What is wrong with one calibration, as words; empty when it is right."""
    found = []
    if not outcome.done:
        found.append("cal_done never rose")
    if outcome.cycles != EXPECTED_CYCLES:
        found.append(f"{outcome.cycles} cycles, expected {EXPECTED_CYCLES}")
    if outcome.rst1_cycles != 32 + 6:
        found.append(f"RST1 high for {outcome.rst1_cycles} cycles, expected 38")
    if outcome.rst2_cycles != 32 + 6 * 33:
        found.append(f"RST2 high for {outcome.rst2_cycles} cycles, expected 230")
    if outcome.calm_low_early:
        found.append("CALM fell before cal_done")
    if abs(outcome.residual) > outcome.bound:
        found.append(f"residual {outcome.residual * 1e3:.3f} mV beyond {outcome.bound * 1e3:.3f} mV")
    return found
