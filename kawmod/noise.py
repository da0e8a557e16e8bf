"""Input-referred noise estimate of the modulator from OTA1's .noise and loop runs."""

import math
import os

import numpy as np

from kawmod import loop, records
from kawmod.records import RecordError

BOLTZMANN = 1.380649e-23
CS1 = 2e-12
OSR = 64
BAND = (10.0, 10e3)
LOOP_FROM = 1e3


def read_density(path):
    """Frequency and density (V/sqrt(Hz)) from an ngspice wrdata file of one real vector."""
    rows = records.read_columns(path, 1)
    if len(rows) < 10:
        raise RecordError(f"{path}: record too short")
    table = np.array(rows)
    freq, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise RecordError(f"{path}: frequencies must be positive and rising, values finite")
    if np.any(density <= 0):
        raise RecordError(f"{path}: a density is zero or negative")
    return freq, density


def band_power(freq, density, low, high):
    """Integral of density squared from low to high, exact for a power law between points."""
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or low >= high:
        raise RecordError(f"band {low:g} to {high:g} Hz is not inside the record")
    power = density ** 2
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1 = max(freq[k], low), min(freq[k + 1], high)
        if f1 <= f0:
            continue
        slope = math.log(power[k + 1] / power[k]) / math.log(freq[k + 1] / freq[k])
        p0 = power[k] * (f0 / freq[k]) ** slope
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def white_density(freq, density, crossover):
    """Thermal density: mean power over the decade below the loop crossover."""
    window = (freq >= crossover / 10) & (freq <= crossover)
    if np.count_nonzero(window) < 3:
        raise RecordError("too few noise points below the loop crossover")
    return math.sqrt(float(np.mean(density[window] ** 2)))


def estimate(temp_c, crossover, white, baseband_power, cs1=CS1, osr=OSR):
    """Terms in V rms: kT/C of both phases and sides, folded thermal, baseband, sum."""
    kelvin = temp_c + 273.15
    if kelvin <= 0 or crossover <= 0 or white <= 0 or baseband_power < 0:
        raise RecordError("a term of the estimate is not physical")
    ktc = math.sqrt(4 * BOLTZMANN * kelvin / (cs1 * osr))
    folded = math.sqrt(white ** 2 * (math.pi / 2) * crossover / osr)
    baseband = math.sqrt(baseband_power)
    total = math.sqrt(ktc ** 2 + folded ** 2 + baseband ** 2)
    return ktc, folded, baseband, total


def probe_loop(folder, stem):
    """Frequencies from LOOP_FROM up and the loop gain there, from a deck's two probe runs."""
    try:
        freq, (v_drive, v_gate) = loop.read_wrdata(os.path.join(folder, f"{stem}_vrun.txt"), 2)
        ifreq, (i_drive, i_gate) = loop.read_wrdata(os.path.join(folder, f"{stem}_irun.txt"), 2)
    except (OSError, ValueError) as problem:
        raise RecordError(str(problem))
    if ifreq.shape != freq.shape or not np.allclose(ifreq, freq):
        raise RecordError("the probe runs are on different frequencies")
    # The pair's gate leakage turns T's phase below about 100 Hz, so the
    # crossover and margin are read from 1 kHz up.
    upper = freq >= LOOP_FROM
    try:
        gain = loop.loop_gain(freq, v_drive, v_gate, i_drive, i_gate)
    except ValueError as problem:
        raise RecordError(str(problem))
    return freq[upper], gain[upper]


def measure(folder, temp):
    """Loop crossover, margin, low-frequency loop gain and the noise terms from one run's files."""
    freq, gain = probe_loop(folder, "noise")
    try:
        crossover = loop.unity_crossing(freq, gain)
        margin = loop.phase_margin(freq, gain)
    except ValueError as problem:
        raise RecordError(str(problem))

    nfreq, density = read_density(os.path.join(folder, "noise_spectrum.txt"))
    white = white_density(nfreq, density, crossover)
    baseband_power = band_power(nfreq, density, *BAND)
    ktc, folded, baseband, total = estimate(float(temp), crossover, white, baseband_power)
    return {"crossover": crossover, "margin": margin, "loop_gain_low": float(abs(gain[0])),
            "white": white, "ktc": ktc, "folded": folded, "baseband": baseband, "total": total}


def report(found, netlist):
    """Print the estimate's figures, with the netlist that the OTA1 terms came from."""
    print(f"noise estimate ({netlist}): kT/C computed, OTA1 terms from .noise and the loop gain")
    print(f"loop_crossover_mhz = {found['crossover'] / 1e6:.3f}")
    print(f"loop_pm_deg = {found['margin']:.1f}")
    print(f"white_nv = {found['white'] * 1e9:.2f}")
    print(f"ktc_uv = {found['ktc'] * 1e6:.2f}")
    print(f"folded_uv = {found['folded'] * 1e6:.2f}")
    print(f"baseband_uv = {found['baseband'] * 1e6:.2f}")
    print(f"in_noise_uv = {found['total'] * 1e6:.2f}")
