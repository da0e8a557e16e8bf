import math

import pytest

from kawmod import settle


def record(tau, step=0.25, vdd=1.2, start=100e-9, end=460e-9, dt=0.2e-9):
    rows = []
    t = 0.0
    while t <= 500e-9:
        p2d = vdd if start <= t < end + 3e-9 else 0.0
        p2 = vdd if start - 3e-9 <= t < end else 0.0
        x = 0.0 if t < start else step * (1 - math.exp(-(t - start) / tau))
        rows.append([t, x, p2d, p2])
        t += dt
    return rows


def test_exponential_known_answer():
    # 0.1 % of a single pole is ln(1000) = 6.91 time constants
    time, step = settle.settling(record(10e-9), 1.2)
    assert time == pytest.approx(69.1e-9, rel=0.02)
    assert step == pytest.approx(0.25, rel=1e-3)


def test_doubled_time_constant_and_negative_step():
    slow, _ = settle.settling(record(20e-9), 1.2)
    assert slow == pytest.approx(138.2e-9, rel=0.02)
    time, step = settle.settling(record(10e-9, step=-0.25), 1.2)
    assert step < 0
    assert time == pytest.approx(69.1e-9, rel=0.02)


def test_ringing_counts_to_the_last_excursion():
    rows = record(5e-9)
    for row in rows:
        if 300e-9 <= row[0] < 301e-9:
            row[1] += 0.01
    time, _ = settle.settling(rows, 1.2)
    assert time == pytest.approx(201e-9, abs=1e-9)


def test_step_counts_from_the_held_value():
    # the top plates kick the output in the 3 ns before P2D
    rows = record(10e-9)
    for row in rows:
        if 97e-9 <= row[0] < 100e-9:
            row[1] = -0.1
    _, step = settle.settling(rows, 1.2)
    assert step == pytest.approx(0.25, rel=1e-3)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(settle.RecordError):
        settle.read_columns(tmp_path / "absent.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 nan 0 0\n" * 20)
    with pytest.raises(settle.RecordError):
        settle.read_columns(bad, 3)
    with pytest.raises(settle.RecordError):
        settle.settling([[k * 1e-9, 0.0, 0.0, 0.0] for k in range(50)], 1.2)
