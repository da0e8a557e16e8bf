"""The model's parameters at one corner, from short transistor benches of the blocks."""

import math
import re
from pathlib import Path

import numpy as np

from kawmod import dacunits, loop, noise, records
from kawmod.records import RecordError
from kawmod.loopbench import BenchError, figures, run_bench, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model"

REFERENCE = 0.5

# The P side's capacitors of each ratio, by instance name in the cells
CAPACITORS = {
    "cs1": ("int1core", r"xcsp\d+"), "ci1": ("int1core", r"xcip\d+"), "cg": ("int1core", r"xcgp"),
    "c2x": ("integ2", r"xc2xp"), "ci2": ("integ2", r"xcip"), "c2d": ("integ2", r"xcdp\d+"),
}

# Tail currents as designed. The model's slew rate needs them; the real
# large-step settling is the settling row's, on the drawn core.
OTA1_TAIL = 40e-6
OTA2_TAIL = 12e-6

# Output loads beside the capacitor network: CMFB Cc, wiring, and on x2
# the comparators' inputs (the same figures as the loop decks)
OTA1_EXTRA_LOAD = 0.25e-12
OTA2_EXTRA_LOAD = 0.29e-12

# phi2d to the end of phi2 at 1.28 MHz, the window int1 settles in
SETTLE_WINDOW = 365e-9

# Vmax: the differential output at which the OTA's incremental gain has fallen to a tenth of its gain at zero output
SWING_GAIN_FRACTION = 0.1


def capacitor_deck():
    """A deck that measures each ratio's capacitors as drawn in the cells, all of a kind in parallel."""
    lines = ["* caps: the integrators' capacitors at the corner, for the model's ratios"]
    for name, (cell, pattern) in CAPACITORS.items():
        text = (ROOT / "spice" / f"{cell}.sp").read_text()
        found = re.findall(rf"(?im)^({pattern})\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)\s*$", text)
        if not found:
            raise BenchError(f"no {pattern} capacitor in spice/{cell}.sp")
        lines.append(f"v{name} n{name} 0 dc 0 ac 1")
        lines += [f"x{name}_{k} n{name} 0 cap_cmim {size}" for k, (_, size) in enumerate(found)]
    lines += [".control", "ac lin 1 1Meg 1Meg"]
    for name in CAPACITORS:
        lines += [f"let {name} = abs(i(v{name})) / (2 * pi * 1e6)", f'echo "cap_{name} = $&{name}"']
    lines += [".endc"]
    return lines


def run(folder, name, path, header, netlist, environment):
    return figures(run_bench(folder, name, "model parameter bench", path, header, netlist, environment))


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def low_gain_and_crossover(folder, stem):
    freq, gain = noise.probe_loop(str(folder), stem)
    try:
        return float(abs(gain[0])), loop.unity_crossing(freq, gain)
    except ValueError as problem:
        raise BenchError(f"{stem}: {problem}")


def swing_limit(output, difference, fraction=SWING_GAIN_FRACTION):
    """|output| where d(output)/d(difference) first falls to `fraction` of its value at the sweep's start.

    The sweep starts at zero output and runs one way. The gain is taken
    against the OTA's own input difference, not the drive, so the closure
    of the bench does not enter it.
    """
    output = np.asarray(output, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if output.ndim != 1 or output.shape != difference.shape or output.size < 5:
        raise BenchError("a swing sweep needs at least five points of output and input difference")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(difference)):
        raise BenchError("a swing sweep holds a value that is not finite")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.gradient(output) / np.gradient(difference)
    if not gain[0] > 1 / fraction:
        raise BenchError(f"the OTA's gain at zero output is {gain[0]:.3g}")
    below = np.flatnonzero(~(gain > fraction * gain[0]))
    if below.size == 0:
        raise BenchError(f"the gain never fell to {fraction:g} of its start within the sweep")
    end = below[0]
    rising = np.sign(output[end] - output[0])
    if rising == 0 or np.any(np.diff(output[:end + 1]) * rising <= 0):
        raise BenchError("the output does not move one way up to the end of its swing")

    # linear between the last point above the threshold and the first below
    threshold = fraction * gain[0]
    last = end - 1
    share = (gain[last] - threshold) / (gain[last] - gain[end])
    return float(abs(output[last] + share * (output[end] - output[last])))


def swing_limits(folder):
    """Vmax of OTA1 and OTA2, the smaller side of each, and every side's figure."""
    sides = {}
    for direction in ("rise", "fall"):
        rows = np.array(records.read_columns(str(Path(folder) / f"swing_{direction}.txt"), 4))
        for ota, column in ((1, 1), (2, 3)):
            sides[f"swing{ota}_{direction}"] = swing_limit(rows[:, column], rows[:, column + 1])
    return {f"vmax{ota}": min(sides[f"swing{ota}_rise"], sides[f"swing{ota}_fall"]) for ota in (1, 2)}, sides


def trim_and_ota2(folder, header, netlist, environment, prefix="model"):
    """Trim bit weights, the half-step shift, the mid-code offset and OTA2's offset, from operating points."""
    trim = run(folder, f"{prefix}_trim", MODEL / "trim_weights.sp", header, netlist, environment)
    weights = need(trim, [f"trim_w{bit}" for bit in range(6)], f"{prefix}_trim.log")
    shift, vos1_mid = need(trim, ("trim_shift", "trim_vos_mid"), f"{prefix}_trim.log")
    if min(weights) <= 0:
        raise BenchError("a trim bit lowers the offset")

    offset2 = run(folder, f"{prefix}_ota2_offset", BENCHES / "ota2_offset.sp", header, netlist, environment)
    (vos2_mv,) = need(offset2, ("vos_mv",), f"{prefix}_ota2_offset.log")

    found = {f"w{bit}": weight for bit, weight in enumerate(weights)}
    return found | {"shift": shift, "vos1_mid": vos1_mid, "vos2": vos2_mv * 1e-3}


def thresholds(folder, header, netlist, environment):
    """The comparators' trip points in x2 at the corner, without mismatch."""
    trips = run(folder, "model_cmp_trip", MODEL / "cmp_trip.sp", header, netlist, environment)
    low, mid, high = need(trips, ("trip_low_v", "trip_mid_v", "trip_high_v"), "model_cmp_trip.log")
    if not low < mid < high:
        raise BenchError(f"trip points out of order: {low:.4g}, {mid:.4g}, {high:.4g} V")
    return {"th_lo": low, "th_mid": mid, "th_hi": high}


def slew(tail, load):
    """Differential slew rate of a folded cascode: the tail current into each side's load."""
    return 2 * tail / load


def measure(folder, header, netlist, environment, with_g=True, with_units=False):
    """Every model parameter at the corner of `header`, in SI units, and the noise terms."""
    folder = Path(folder)

    caps = figures(run_deck(folder, "model_caps", ["model_caps: model parameter bench", f'.include "{header}"',
                                                  *capacitor_deck()], environment))
    cs1, ci1, cap_g, c2x, ci2, c2d = need(caps, [f"cap_{name}" for name in CAPACITORS], "model_caps.log")

    # OTA1's noise and loop terms come from its schematic deck, which holds
    # CMC where the CMFB settles and needs no switched run of the rig.
    run(folder, "model_noise", MODEL / "ota1_noise.sp", header, netlist, environment)
    try:
        terms = noise.measure(str(folder), environment["SIGNOFF_TEMP"])
    except RecordError as problem:
        raise BenchError(str(problem))
    beta1 = ci1 / (ci1 + cs1 + cap_g)
    load1 = OTA1_EXTRA_LOAD + ci1 * (cs1 + cap_g) / (ci1 + cs1 + cap_g)

    run(folder, "model_ota2", MODEL / "ota2_loop.sp", header, netlist, environment)
    low2, crossing2 = low_gain_and_crossover(folder, "ota2")
    beta2 = ci2 / (ci2 + c2x + c2d)
    load2 = OTA2_EXTRA_LOAD + ci2 * (c2x + c2d) / (ci2 + c2x + c2d)

    offsets = trim_and_ota2(folder, header, netlist, environment)

    trips = thresholds(folder, header, netlist, environment)

    run(folder, "model_swing", MODEL / "swing.sp", header, netlist, environment)
    limits, _ = swing_limits(folder)

    if with_g:
        resonator = run(folder, "model_resonator", BENCHES / "resonator_g.sp", header, netlist, environment)
        (g_ppm,) = need(resonator, ("g_ppm",), "model_resonator.log")
        g = g_ppm * 1e-6
    else:
        # Cg is off in calibration mode, so the drawn value stands in
        g = cap_g / ci1

    params = {
        "vref": REFERENCE,
        "a1": cs1 / ci1, "g": g, "c2x": c2x / ci2, "c2d": c2d / ci2,
        "gain1": terms["loop_gain_low"] / beta1, "fu1": terms["crossover"] / beta1, "beta1": beta1,
        "sr1": slew(OTA1_TAIL, load1),
        "gain2": low2 / beta2, "fu2": crossing2 / beta2, "beta2": beta2, "sr2": slew(OTA2_TAIL, load2),
        "t_settle": SETTLE_WINDOW,
        **trips,
        "vos1_mid": offsets["vos1_mid"], "shift": offsets["shift"], "vos2": offsets["vos2"],
        "noise_rms": terms["total"],
        **limits,
    }
    for bit in range(6):
        params[f"w{bit}"] = offsets[f"w{bit}"]
    # Int1's units as drawn where the bench asks for them: the weights that
    # the bench dac_units measures on transistors at the corner, from the
    # table that it checks. Int2's unit errors are shaped by the loop, so its
    # units stay equal.
    units = (1.0, 1.0, 1.0)
    if with_units:
        try:
            units = dacunits.committed(environment["SIGNOFF_CORNER"])
        except RecordError as problem:
            raise BenchError(str(problem))
        for unit, weight in enumerate(units, 1):
            print(f"model_unit{unit}_pct = {(weight - 1) * 100:.7g}")
    for unit in (1, 2, 3):
        params[f"cu1_{unit}"] = units[unit - 1]
        params[f"cu2_{unit}"] = 1.0
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is not finite")
    return params
