import math

import numpy as np
import pytest

from kawmod import noise

FREQ = np.logspace(1, 8, 281)
FLICKER = 4e-11
WHITE = 20e-9


def spectrum(flicker=FLICKER, white=WHITE):
    return np.sqrt(flicker / FREQ + white ** 2)


def write_runs(folder, crossover_hz=20e6, dc_gain=1000.0):
    """Probe runs of a one-pole loop with an ideal gate, and the noise spectrum."""
    pole = crossover_hz / dc_gain
    gain = dc_gain / (1 + 1j * FREQ / pole)
    v_gate = np.ones_like(FREQ, dtype=complex)
    v_drive = -gain * v_gate
    i_drive = np.ones_like(FREQ, dtype=complex)
    i_gate = np.zeros_like(FREQ, dtype=complex)
    for name, pair in (("noise_vrun.txt", (v_drive, v_gate)), ("noise_irun.txt", (i_drive, i_gate))):
        with open(folder / name, "w") as handle:
            for k, f in enumerate(FREQ):
                words = []
                for column in pair:
                    words += [f, column[k].real, column[k].imag]
                handle.write(" ".join(f"{w:.10e}" for w in words) + "\n")
    with open(folder / "noise_spectrum.txt", "w") as handle:
        for f, d in zip(FREQ, spectrum()):
            handle.write(f"{f:.10e} {d:.10e}\n")


def test_band_power_known_answer():
    power = noise.band_power(FREQ, spectrum(), 10, 10e3)
    expected = FLICKER * math.log(1000) + WHITE ** 2 * (10e3 - 10)
    assert power == pytest.approx(expected, rel=1e-3)


def test_band_power_scales_with_flicker():
    low = noise.band_power(FREQ, spectrum(flicker=FLICKER), 10, 10e3)
    high = noise.band_power(FREQ, spectrum(flicker=2 * FLICKER), 10, 10e3)
    assert high / low == pytest.approx(2, rel=0.01)


def test_white_density_below_crossover():
    assert noise.white_density(FREQ, spectrum(), 20e6) == pytest.approx(WHITE, rel=0.01)


def test_estimate_known_terms():
    ktc, folded, baseband, total = noise.estimate(105, 20e6, 20e-9, 1e-10)
    # 4kT/(2 pF x 64) at 378.15 K
    assert ktc == pytest.approx(12.77e-6, rel=2e-3)
    assert folded == pytest.approx(math.sqrt(4e-16 * math.pi / 2 * 20e6 / 64), rel=1e-9)
    assert folded == pytest.approx(14.0e-6, rel=5e-3)
    assert baseband == pytest.approx(10e-6)
    assert total == pytest.approx(math.sqrt(ktc ** 2 + folded ** 2 + baseband ** 2))


def test_estimate_follows_temperature():
    cold, *_ = noise.estimate(-40, 20e6, 20e-9, 0)
    hot, *_ = noise.estimate(105, 20e6, 20e-9, 0)
    assert hot / cold == pytest.approx(math.sqrt(378.15 / 233.15), rel=1e-6)


def test_measure_and_report_end_to_end(tmp_path, capsys):
    write_runs(tmp_path)
    noise.report(noise.measure(str(tmp_path), "105"), "extracted core")
    printed = capsys.readouterr().out
    assert printed.startswith("noise estimate (extracted core):")
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["loop_crossover_mhz"]) == pytest.approx(20.0, rel=0.01)
    assert float(figures["loop_pm_deg"]) == pytest.approx(90, abs=1)
    ktc, folded, baseband, total = noise.estimate(
        105, 20e6, WHITE, FLICKER * math.log(1000) + WHITE ** 2 * (10e3 - 10))
    assert float(figures["in_noise_uv"]) == pytest.approx(total * 1e6, rel=0.01)
    assert float(figures["baseband_uv"]) == pytest.approx(baseband * 1e6, rel=0.01)


def test_missing_record_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "noise_spectrum.txt").unlink()
    with pytest.raises(noise.RecordError):
        noise.measure(str(tmp_path), "105")


@pytest.mark.parametrize("line", ["1e3 nan\n", "1e3 2e-8 5\n", "1e3 abc\n", "1e3 -2e-8\n"])
def test_garbled_spectrum_fails(tmp_path, line):
    path = tmp_path / "spectrum.txt"
    with open(path, "w") as handle:
        for f, d in zip(FREQ[:20], spectrum()[:20]):
            handle.write(f"{f:.6e} {d:.6e}\n")
        handle.write(line)
    with pytest.raises(noise.RecordError):
        noise.read_density(path)


def test_garbled_probe_run_fails(tmp_path):
    write_runs(tmp_path)
    with open(tmp_path / "noise_vrun.txt", "a") as handle:
        handle.write("1e9 1 2\n")
    with pytest.raises(noise.RecordError):
        noise.measure(str(tmp_path), "105")


def test_band_outside_record_fails():
    with pytest.raises(noise.RecordError):
        noise.band_power(FREQ[FREQ > 100], spectrum()[FREQ > 100], 10, 10e3)
