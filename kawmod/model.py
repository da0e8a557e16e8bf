"""Running the real-number model under Verilator or Icarus and reading its records."""

import os
import subprocess

import numpy as np

from kawmod import spectrum
from kawmod.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("kawmod_model.sv", "kawmod_model_tb.sv")]
TOP = "kawmod_model_tb"

# Verilator builds the model into a folder in about ten seconds and then runs
# a record of 2**14 cycles in about 0.05 s, where vvp takes about 1 s (one
# record each, timed by hand on this machine under load). Icarus stays for
# short runs and for benches that must see unknown (X) values.
SIMULATORS = ("verilator", "icarus")

# DR5's design error (C2d following the quantizer under CALM), as a patch
# applied to a copy of the model
C2D_FOLLOWS_PATCH = os.path.join(ROOT, "tests", "cases", "c2d_follows_in_cal.patch")

VREF = 0.5
FULL_SCALE = 0.5
LEVELS = (-3, -1, 1, 3)

NAMES = (
    "vref a1 g c2x c2d gain1 fu1 beta1 sr1 vmax1 gain2 fu2 beta2 sr2 vmax2 t_settle "
    "th_lo th_mid th_hi cu1_1 cu1_2 cu1_3 cu2_1 cu2_2 cu2_3 "
    "vos1_mid w0 w1 w2 w3 w4 w5 shift vos2 noise_rms"
).split()

# Ideal loop: no offsets or mismatch, large gain and fast OTAs that never
# clip, the planned noise
IDEAL = {
    "vref": 0.5, "a1": 0.25, "g": 8.03e-4, "c2x": 1.0, "c2d": 0.5,
    "gain1": 1e4, "fu1": 50e6, "beta1": 0.8, "sr1": 50e6, "vmax1": 100.0,
    "gain2": 1e4, "fu2": 50e6, "beta2": 0.8, "sr2": 50e6, "vmax2": 100.0,
    "t_settle": 365e-9,
    "th_lo": -0.5 / 6, "th_mid": 0.0, "th_hi": 0.5 / 6,
    "cu1_1": 1.0, "cu1_2": 1.0, "cu1_3": 1.0, "cu2_1": 1.0, "cu2_2": 1.0, "cu2_3": 1.0,
    "vos1_mid": 0.0, **{f"w{i}": 2 ** i * 0.55e-3 for i in range(6)},
    "shift": -0.275e-3, "vos2": 0.0, "noise_rms": 20e-6,
}


class ModelError(RuntimeError):
    pass


def write_parameters(parameters, path):
    """Write a parameter file of "name value" lines. Every name must be known and present."""
    unknown = sorted(set(parameters) - set(NAMES))
    missing = [name for name in NAMES if name not in parameters]
    if unknown or missing:
        raise ModelError(f"parameters unknown: {unknown}, missing: {missing}")
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} {float(parameters[name])!r}\n")


def _run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    flagged = [line for line in text.splitlines()
               if line.lstrip().startswith(("FATAL", "ERROR")) or "%Fatal" in line or "%Error" in line]
    if result.returncode != 0 or flagged:
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{text.strip()}")
    return text


def patched_model(folder, patch_path):
    """Copy the model into `folder`/patched and apply a patch to the copy; return the copy's path."""
    copy = os.path.join(folder, "patched", "model", "kawmod_model.sv")
    os.makedirs(os.path.dirname(copy), exist_ok=True)
    with open(SOURCES[0]) as handle:
        original = handle.read()
    with open(copy, "w") as handle:
        handle.write(original)
    _run(["patch", "--batch", "--forward", "-p1", "-i", os.path.abspath(patch_path)],
         os.path.join(folder, "patched"), "patch")
    with open(copy) as handle:
        if handle.read() == original:
            raise ModelError(f"{patch_path} left the model unchanged")
    return copy


def executable_path(folder, top=TOP, simulator="verilator"):
    if simulator == "icarus":
        return os.path.join(folder, f"{top}.vvp")
    return os.path.join(folder, f"obj_{top}", top)


def compile_model(folder, sources=SOURCES, top=TOP, simulator="verilator"):
    """Compile the sources into `folder` unless its executable is newer than all of them."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}, expected one of {SIMULATORS}")
    os.makedirs(folder, exist_ok=True)
    executable = executable_path(os.path.abspath(folder), top, simulator)
    if os.path.exists(executable):
        built = os.path.getmtime(executable)
        if all(os.path.getmtime(source) < built for source in sources):
            return executable

    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-s", top, "-o", executable]
    else:
        # one build job, and the compiler's default target, never -march=native
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", top,
                   "-Mdir", os.path.dirname(executable), "-o", top]
    _run(command + [os.path.abspath(source) for source in sources], folder, simulator)
    if not os.path.exists(executable):
        raise ModelError(f"{simulator} left no {executable}")
    return executable


def simulate(folder, executable, params_path, plusargs):
    """Run one compiled bench in `folder` and return its output text."""
    if executable.endswith(".vvp"):
        command, what = ["vvp", "-n", executable], "vvp"
    else:
        command, what = [executable, "+verilator+quiet"], os.path.basename(executable)
    command += [f"+params={params_path}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    return _run(command, folder, what)


def read_levels(path, cycles):
    """Read the bench's record as levels v in units (-1, -1/3, 1/3, 1)."""
    if not os.path.exists(path):
        raise RecordError(f"no record at {path}")
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            field = line.strip()
            try:
                code = int(field)
            except ValueError:
                raise RecordError(f"{path} line {number}: '{field}' is not a level")
            if code not in LEVELS:
                raise RecordError(f"{path} line {number}: level {code} is not one of {LEVELS}")
            codes.append(code)
    if len(codes) != cycles:
        raise RecordError(f"{path}: {len(codes)} levels, expected {cycles}")
    return np.array(codes) / 3


def record(folder, parameters, amp, bin, dc=0.0, cycles=4096, seed=1, dwa=True, simulator="verilator"):
    """Levels of one conversion run of `cycles` samples with a sine of `amp` V peak at FFT bin `bin`.

    `dwa` rotates the DAC units as kawmod_dwa does; False lets each
    comparator drive its own unit, as kawmod does.
    """
    executable = compile_model(folder, simulator=simulator)
    params_path = os.path.join(folder, "params.txt")
    write_parameters(parameters, params_path)
    out_path = os.path.join(folder, "levels.txt")
    if os.path.exists(out_path):
        os.remove(out_path)
    simulate(folder, executable, params_path,
             {"seed": seed, "cycles": cycles, "amp": repr(float(amp)), "bin": bin,
              "dc": repr(float(dc)), "dwa": int(bool(dwa)), "out": out_path})
    return read_levels(out_path, cycles)


def triangular_mean(levels, vref=VREF):
    """Triangularly weighted mean of a level record (in units), in volts."""
    values = np.asarray(levels)
    if values.dtype.kind not in "iuf" or values.ndim != 1:
        raise RecordError("levels must be a list of numbers")
    if values.size < 2:
        raise RecordError("too few levels for a weighted mean")
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 1 + 1e-9):
        raise RecordError("a level is outside -1 to 1")
    count = values.size
    weights = np.minimum(np.arange(1, count + 1), np.arange(count, 0, -1))
    return float(vref * np.sum(weights * values) / np.sum(weights))


def sndr_point(folder, parameters, level_dbfs, bin, cycles=4096, seeds=(1,), dwa=True):
    """SNDR at one amplitude (dBFS) over records of several noise seeds, and its scatter.

    The records' signal and noise powers are summed, as one record of the
    summed length would give them. The scatter is the standard deviation of
    the single records' SNDR over the square root of their number, the
    standard error of the figure; with one seed it is not known (nan).
    """
    if not seeds:
        raise ModelError("no noise seeds")
    amp = FULL_SCALE * 10 ** (level_dbfs / 20)
    results = [spectrum.sndr(record(folder, parameters, amp, bin, 0.0, cycles, seed, dwa), signal_bin=bin,
                             length=cycles) for seed in seeds]
    sndr_db = 10 * np.log10(sum(r.signal for r in results) / sum(r.noise for r in results))
    singles = np.array([r.sndr_db for r in results])
    scatter = float(np.std(singles, ddof=1) / np.sqrt(singles.size)) if singles.size > 1 else float("nan")
    return float(sndr_db), scatter


def sndr_sweep(folder, parameters, amplitudes_dbfs, bin, cycles=4096, seeds=(1,), dwa=True):
    """SNDR at each amplitude (dBFS), one after the other in `folder`.

    Returns (peak, [(dBFS, SNDR, scatter)]).
    """
    if not amplitudes_dbfs:
        raise ModelError("no amplitudes to sweep")
    results = []
    for level_dbfs in amplitudes_dbfs:
        results.append((level_dbfs, *sndr_point(folder, parameters, level_dbfs, bin, cycles, seeds, dwa)))
    return max(value for _, value, _ in results), results
