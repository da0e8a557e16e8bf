import pytest

from kawmod import dcmean


def write_record(path, bits_per_cycle, vdd=1.2, step=10e-9):
    """Write a wrdata-style file holding the given thermometer bits each cycle."""
    cycles = len(bits_per_cycle)
    points = int(cycles * dcmean.PERIOD / step) + 2
    with open(path, "w") as handle:
        for k in range(points):
            time = k * step
            cycle = min(int(time / dcmean.PERIOD), cycles - 1)
            levels = [vdd * bit for bit in bits_per_cycle[cycle]]
            handle.write(" ".join(f"{time:.6e} {level:.6e}" for level in levels) + "\n")


CODES = {-1: (0, 0, 0), -1 / 3: (1, 0, 0), 1 / 3: (1, 1, 0), 1: (1, 1, 1)}


def pattern(levels, cycles=144):
    return [CODES[levels[k % len(levels)]] for k in range(cycles)]


def test_quarter_scale_known_answer(tmp_path):
    # a six-cycle pattern of mean 4/9, which is 0.2222 V of input
    record = tmp_path / "codes.txt"
    write_record(record, pattern([1 / 3, 1, 1 / 3, 1, 1 / 3, -1 / 3]))
    levels = dcmean.sample_levels(dcmean.read_codes(record, 1.2), 1.2)
    error, mean = dcmean.error_pct(levels, 2 / 9)
    assert mean == pytest.approx(4 / 9, abs=0.01)
    assert error < 1.0
    error_double, _ = dcmean.error_pct(levels, 4 / 9)
    assert error_double == pytest.approx(44.4, abs=2.0)


def test_exact_level_and_sign(tmp_path):
    record = tmp_path / "codes.txt"
    write_record(record, pattern([1 / 3, 1]))
    levels = dcmean.sample_levels(dcmean.read_codes(record, 1.2), 1.2)
    error, mean = dcmean.error_pct(levels, 1 / 3)
    assert mean == pytest.approx(2 / 3, abs=0.01)
    assert error == pytest.approx(0.0, abs=1.0)
    # a swapped sign of the input is a whole-scale error
    error_swapped, _ = dcmean.error_pct(levels, -1 / 3)
    assert error_swapped == pytest.approx(133.3, abs=1.0)
    # half the input is caught
    error_half, _ = dcmean.error_pct(levels, 1 / 6)
    assert error_half == pytest.approx(33.3, abs=1.0)


def test_triangular_window():
    assert dcmean.triangular_mean([0, 1, 0]) == pytest.approx(0.5)
    assert dcmean.triangular_mean([1, 0, 0, 1]) == pytest.approx(1 / 3)


def test_undecided_bit_fails(tmp_path):
    record = tmp_path / "codes.txt"
    write_record(record, pattern([1 / 3]), vdd=1.2)
    text = record.read_text().splitlines()
    text = [line.replace("1.200000e+00", "6.000000e-01") for line in text]
    record.write_text("\n".join(text) + "\n")
    with pytest.raises(dcmean.RecordError):
        dcmean.sample_levels(dcmean.read_codes(record, 1.2), 1.2)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(dcmean.RecordError):
        dcmean.read_codes(tmp_path / "absent.txt", 1.2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1.2 0.0 x 0.0 0.0\n")
    with pytest.raises(dcmean.RecordError):
        dcmean.read_codes(garbled, 1.2)
    short = tmp_path / "short.txt"
    write_record(short, pattern([1], cycles=20))
    with pytest.raises(dcmean.RecordError):
        dcmean.sample_levels(dcmean.read_codes(short, 1.2), 1.2)


def test_non_thermometer_code_fails(tmp_path):
    record = tmp_path / "codes.txt"
    write_record(record, [(0, 1, 0)] * 144)
    with pytest.raises(dcmean.RecordError):
        dcmean.sample_levels(dcmean.read_codes(record, 1.2), 1.2)


def common_mode_rows(step=5e-9, cycles=dcmean.SETTLE_CYCLES + dcmean.MEAN_CYCLES, spike_at=None):
    """A record whose common modes are 10 mV and -20 mV at every phase end, with a
    large spike in the middle of each phase that the reading must skip."""
    rows = []
    count = int(cycles * dcmean.PERIOD / step) + 2
    for n in range(count):
        t = n * step
        phase = (t % (dcmean.PERIOD / 2)) / (dcmean.PERIOD / 2)
        spike = 0.5 if 0.4 < phase < 0.6 else 0.0
        second = -0.020
        if spike_at is not None and abs(t - spike_at) < 20e-9:
            second = -0.150
        rows.append((t, 0.010 + spike, second))
    return rows


def test_phase_end_common_modes_reads_settled_points():
    worst = dcmean.phase_end_common_modes(common_mode_rows())
    assert abs(worst - 0.020) < 1e-9


def test_phase_end_common_modes_catches_a_late_miss():
    # a miss at the end of phi1 of cycle 100, on the second integrator
    moment = 100.5 * dcmean.PERIOD - 10e-9
    worst = dcmean.phase_end_common_modes(common_mode_rows(spike_at=moment))
    assert abs(worst - 0.150) < 1e-9


def test_phase_end_common_modes_ignores_cycles_before_the_first():
    moment = 3 * dcmean.PERIOD - 10e-9
    worst = dcmean.phase_end_common_modes(common_mode_rows(spike_at=moment))
    assert abs(worst - 0.020) < 1e-9


def test_short_common_mode_record_fails():
    rows = common_mode_rows(cycles=40)
    with pytest.raises(dcmean.RecordError):
        dcmean.phase_end_common_modes(rows)
