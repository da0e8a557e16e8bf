"""In-band SNDR of a modulator record under a 4-term Blackman-Harris window."""

from dataclasses import dataclass

import numpy as np

from kawmod.records import RecordError

FS = 1.28e6
BAND = 10e3
OSR = 64

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# A coherent sine under this window lands on exactly seven bins, its own and three either side.
LOBE = 3

# bins each side of a lobe whose mean stands in for the noise under it
NEIGHBOURS = 4


@dataclass
class Sndr:
    sndr_db: float
    signal: float
    noise: float
    signal_bin: int
    band_bins: int


def window(length):
    """Periodic 4-term Blackman-Harris window, so that its spectrum has exactly seven bins."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS))


def check_record(record, length=None):
    """Return the record as floats, or raise RecordError when it cannot be a modulator output."""
    values = np.asarray(record)
    if values.dtype.kind not in "iuf":
        raise RecordError(f"record holds {values.dtype} values, not numbers")
    values = values.astype(float)
    if values.ndim != 1:
        raise RecordError(f"record has {values.ndim} dimensions")
    if length is not None and values.size != length:
        raise RecordError(f"record has {values.size} samples, expected {length}")
    if values.size < 4 * OSR or values.size % (2 * OSR):
        raise RecordError(f"record of {values.size} samples is not a multiple of {2 * OSR} of at least {4 * OSR}")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds nan or inf")
    if np.ptp(values) == 0:
        raise RecordError("record is constant")
    return values


def power_spectrum(values):
    """One-sided power a bin, scaled so that a bin-centred sine of amplitude A sums to A^2/2 over its lobe."""
    taper = window(values.size)
    spectrum = np.abs(np.fft.rfft(values * taper)) ** 2

    # Dividing by N times the window's power makes summed bins read as power for a sine and for noise alike.
    power = 2 * spectrum / (values.size * np.sum(taper ** 2))
    power[0] /= 2
    return power


def _neighbour_mean(power, taken, centre, band_bins):
    below = [k for k in range(centre - LOBE - NEIGHBOURS, centre - LOBE) if 1 <= k <= band_bins and not taken[k]]
    above = [k for k in range(centre + LOBE + 1, centre + LOBE + 1 + NEIGHBOURS) if k <= band_bins and not taken[k]]
    if not below + above:
        raise RecordError(f"no noise bins next to bin {centre}")
    return np.mean(power[below + above])


def sndr(record, signal_bin=None, length=None, fs=FS, band=BAND):
    """SNDR of a record in 0 to `band`, with the sine at `signal_bin` (the largest in-band bin if None).

    Noise and distortion are summed over bins 1 to N * band / fs. The bins
    under the DC lobe and under the signal lobe hold no noise reading, so each
    is given the mean of the noise bins next to its lobe, which keeps white
    noise from reading low on short records.
    """
    values = check_record(record, length)
    power = power_spectrum(values)
    band_bins = int(round(values.size * band / fs))

    if signal_bin is None:
        signal_bin = LOBE + 1 + int(np.argmax(power[LOBE + 1:band_bins + 1]))
    if not 2 * LOBE + 1 <= signal_bin <= band_bins - LOBE:
        raise RecordError(f"signal bin {signal_bin} is too close to DC or the band edge")

    signal = np.sum(power[signal_bin - LOBE:signal_bin + LOBE + 1])
    if signal <= 0:
        raise RecordError("no signal in its bins")

    taken = np.zeros(band_bins + 1, dtype=bool)
    taken[:LOBE + 1] = True
    taken[signal_bin - LOBE:signal_bin + LOBE + 1] = True
    noise = np.sum(power[1:band_bins + 1][~taken[1:]])

    noise += LOBE * _neighbour_mean(power, taken, 0, band_bins)
    noise += (2 * LOBE + 1) * _neighbour_mean(power, taken, signal_bin, band_bins)
    if noise <= 0:
        raise RecordError("no noise in band, the record cannot be a modulator output")

    return Sndr(
        sndr_db=float(10 * np.log10(signal / noise)),
        signal=float(signal),
        noise=float(noise),
        signal_bin=int(signal_bin),
        band_bins=band_bins,
    )


def centre_share():
    """Share of a bin-centred sine's power that falls in its own bin under the window."""
    a = BLACKMAN_HARRIS
    return a[0] ** 2 / (a[0] ** 2 + sum(2 * (value / 2) ** 2 for value in a[1:]))


def largest_tone_dbfs(record, length=None, fs=FS, band=BAND):
    """The largest in-band tone of a record with a DC input, in dB against a full-scale sine.

    Bins above the DC lobe up to the band edge are searched, and the largest
    one is read as the centre bin of a tone. A record of levels in units
    (full scale 1) is assumed.
    """
    values = check_record(record, length)
    power = power_spectrum(values)
    band_bins = int(round(values.size * band / fs))
    if band_bins <= LOBE + 1:
        raise RecordError(f"record of {values.size} samples has no bins between the DC lobe and the band edge")
    largest = float(np.max(power[LOBE + 1:band_bins + 1]))
    if largest <= 0:
        raise RecordError("no power in band")
    return float(10 * np.log10(largest / centre_share() / 0.5))
