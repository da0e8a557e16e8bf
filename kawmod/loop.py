"""Loop gain, gain and phase margin from a pair of Tian probe runs."""

import math

import numpy as np


def _check(freq, *arrays):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 3:
        raise ValueError("need at least three frequency points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    checked = []
    for array in arrays:
        array = np.asarray(array, dtype=complex)
        if array.shape != freq.shape:
            raise ValueError("a response does not match the frequency points")
        if not np.all(np.isfinite(array)):
            raise ValueError("a response holds nan or inf")
        checked.append(array)
    return freq, checked


def loop_gain(freq, v_drive, v_gate, i_drive, i_gate):
    """Return ratio T from the two probe runs.

    The voltage run gives the node voltages on both sides of the probe
    source (v_drive on the side that drives the loop, v_gate on the side of
    the amplifier input). The current run gives the currents flowing from
    the probe node into each side. T is positive at DC for negative feedback.
    """
    freq, (v_drive, v_gate, i_drive, i_gate) = _check(freq, v_drive, v_gate, i_drive, i_gate)
    if np.any(v_gate == 0) or np.any(i_drive == 0):
        raise ValueError("a probe run returned zero where it cannot")
    voltage_ratio = -v_drive / v_gate

    # Written with i_gate / i_drive, so an ideal gate that draws nothing gives T = voltage_ratio
    current_inverse = i_gate / i_drive
    denominator = 1 + (voltage_ratio + 2) * current_inverse
    if np.any(denominator == 0):
        raise ValueError("probe runs are inconsistent")
    return (voltage_ratio - current_inverse) / denominator


def unity_crossing(freq, response):
    """Frequency where |response| falls through 1 after its peak, log-interpolated."""
    freq, (response,) = _check(freq, response)
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise ValueError("response never rises above unity")
    below = np.nonzero(magnitude[peak:] <= 1)[0]
    if below.size == 0:
        raise ValueError("response never falls to unity")
    k = peak + below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0) if y1 != y0 else x1
    return math.exp(x)


def phase_margin(freq, gain):
    """180 degrees plus the unwrapped phase of the loop gain at |T| = 1."""
    freq, (gain,) = _check(freq, gain)
    crossing = unity_crossing(freq, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Switch leakage at the virtual ground makes T fall again at low
    # frequencies with a leading phase (below about 3 kHz for int2 at
    # ff_hot), so the sign is judged where |T| peaks.
    peak = int(np.argmax(np.abs(gain)))
    phase -= 360 * round(phase[peak] / 360)
    if abs(phase[peak]) > 45:
        raise ValueError(f"loop gain peaks at {phase[peak]:.0f} degrees, not near 0")
    at_crossing = np.interp(math.log(crossing), np.log(freq), phase)
    return 180 + at_crossing


def gain_db(freq, response, at=10.0):
    """Magnitude in dB at one frequency inside the sweep."""
    freq, (response,) = _check(freq, response)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz is outside the sweep")
    magnitude = np.interp(math.log(at), np.log(freq), np.log10(np.abs(response)))
    return 20 * magnitude


def worst(values, lowest=True):
    """The worst of several figures; every one must be a finite number."""
    values = list(values)
    if not values:
        raise ValueError("no figures to compare")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {value!r} is not a number")
    return min(values) if lowest else max(values)


def read_wrdata(path, count):
    """Frequency and count complex columns from an ngspice wrdata file.

    wrdata repeats the scale before every vector, so each vector takes three
    numbers (frequency, real, imaginary).
    """
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 3 * count:
                raise ValueError(f"{path}: expected {3 * count} columns, got {len(words)}")
            rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    freq = table[:, 0]
    columns = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    for k in range(1, count):
        if not np.allclose(table[:, 3 * k], freq):
            raise ValueError(f"{path}: vectors on different frequency points")
    return freq, columns
