import math

import numpy as np
import pytest

from kawmod import spectrum
from kawmod.records import RecordError

# 2048 in-band bins, so a white-noise reading scatters by about 0.15 dB
LENGTH = 2 ** 18
BIN = 1001


def sine(amplitude, bin=BIN, length=LENGTH, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin * n / length + phase)


def test_sine_in_white_noise():
    amplitude, sigma = 0.5, 1e-3
    rng = np.random.default_rng(7)
    record = 0.01 + sine(amplitude) + rng.normal(0, sigma, LENGTH)

    result = spectrum.sndr(record, BIN, LENGTH)

    # white noise of variance sigma^2 over 0 to fs/2 leaves 1/OSR of it in band
    expected_noise = sigma ** 2 / spectrum.OSR
    expected_signal = amplitude ** 2 / 2
    assert result.band_bins == LENGTH // (2 * spectrum.OSR)
    assert 10 * math.log10(result.signal / expected_signal) == pytest.approx(0, abs=0.05)
    assert 10 * math.log10(result.noise / expected_noise) == pytest.approx(0, abs=0.5)
    assert result.sndr_db == pytest.approx(10 * math.log10(expected_signal / expected_noise), abs=0.5)


def test_short_record_noise_reads_whole_band():
    # 32 band bins, of which the DC and signal lobes cover ten
    length, sigma = 4096, 1e-3
    rng = np.random.default_rng(9)
    readings = [spectrum.sndr(sine(0.25, 19, length) + rng.normal(0, sigma, length), 19, length).noise
                for _ in range(200)]
    assert 10 * math.log10(np.mean(readings) / (sigma ** 2 / spectrum.OSR)) == pytest.approx(0, abs=0.3)


def test_signal_bin_found_when_not_given():
    rng = np.random.default_rng(3)
    record = sine(0.25) + rng.normal(0, 1e-3, LENGTH)
    assert spectrum.sndr(record).signal_bin == BIN


def test_distortion_counts_as_noise():
    # a third harmonic at -60 dBc with hardly any noise
    length = 8192
    record = sine(0.5, 11, length) + sine(0.5e-3, 33, length, phase=1.1)
    record += np.random.default_rng(5).normal(0, 1e-9, length)
    assert spectrum.sndr(record, 11, length).sndr_db == pytest.approx(60.0, abs=0.1)


def test_dc_is_not_noise():
    length = 8192
    rng = np.random.default_rng(11)
    with_dc = sine(0.25, 21, length) + rng.normal(0, 1e-4, length)
    assert spectrum.sndr(with_dc + 0.2, 21, length).sndr_db == pytest.approx(
        spectrum.sndr(with_dc, 21, length).sndr_db, abs=0.01)


def test_garbled_records_raise():
    length = 4096
    good = sine(0.25, 19, length) + np.random.default_rng(1).normal(0, 1e-4, length)
    spectrum.sndr(good, 19, length)

    with pytest.raises(RecordError):
        spectrum.sndr(good[:-1], 19, length)
    with pytest.raises(RecordError):
        spectrum.sndr(good[:-64], 19)
    with pytest.raises(RecordError):
        spectrum.sndr(good[:100], 19)

    with_nan = good.copy()
    with_nan[200] = np.nan
    with pytest.raises(RecordError):
        spectrum.sndr(with_nan, 19, length)

    with pytest.raises(RecordError):
        spectrum.sndr(["1"] * (length - 1) + ["x"], 19, length)
    with pytest.raises(RecordError):
        spectrum.sndr([str(value) for value in good], 19, length)

    with pytest.raises(RecordError):
        spectrum.sndr(np.full(length, 1 / 3), 19, length)

    with pytest.raises(RecordError):
        spectrum.sndr(good, 2, length)


def test_largest_tone_reads_a_tone_beside_a_dc_input():
    length = 65536
    n = np.arange(length)
    for bin_offset, scallop_db in ((0.0, 0.01), (0.5, 0.9)):
        record = 0.3 + 1e-3 * np.sin(2 * np.pi * (100 + bin_offset) * n / length)
        assert spectrum.largest_tone_dbfs(record, length) == pytest.approx(-60.0, abs=scallop_db)


def test_largest_tone_leaves_out_the_dc_lobe():
    length = 65536
    n = np.arange(length)
    record = 0.3 + 1e-6 * np.sin(2 * np.pi * 200 * n / length)
    assert spectrum.largest_tone_dbfs(record, length) == pytest.approx(-120.0, abs=0.1)
    with pytest.raises(RecordError):
        spectrum.largest_tone_dbfs(np.full(length, 0.3), length)
