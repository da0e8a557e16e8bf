import math

import pytest

from kawmod import settle

PERIOD = 781.25e-9


def record(tau, step=0.25, vdd=1.2, start=900e-9, stop=2.6e-6, dt=0.2e-9, tail=None):
    """x1 through a reset phi2, a normal phi2 and a step in a phi2 held to the end.

    P2 is high from 520 to 880 ns, the phi2 before the step, and from 880 +
    PERIOD - 360 ns on; P2D rises 3 ns after P2. tail = (share, time
    constant) adds a slow part to the step.
    """
    opened = start - 3e-9
    before = opened - PERIOD
    rows = []
    t = 0.0
    while t <= stop:
        p2 = vdd if before <= t < before + 360e-9 or t >= opened else 0.0
        p2d = vdd if before + 3e-9 <= t < before + 363e-9 or t >= start else 0.0
        x = 0.0
        if t >= start:
            x = step * (1 - math.exp(-(t - start) / tau))
            if tail:
                share, slow = tail
                x -= step * share * math.exp(-(t - start) / slow)
        rows.append([t, x, p2d, p2])
        t += dt
    return rows


def test_exponential_known_answer():
    # 0.1 % of a single pole is ln(1000) = 6.91 time constants
    found = settle.settling(record(10e-9), 1.2)
    assert found["settle"] == pytest.approx(69.1e-9, rel=0.02)
    assert found["step"] == pytest.approx(0.25, rel=1e-3)
    assert found["window"] == pytest.approx(357e-9, abs=1e-9)
    assert abs(found["end_error"]) < 1e-6


def test_doubled_time_constant_and_negative_step():
    slow = settle.settling(record(20e-9), 1.2)
    assert slow["settle"] == pytest.approx(138.2e-9, rel=0.02)
    found = settle.settling(record(10e-9, step=-0.25), 1.2)
    assert found["step"] < 0
    assert found["settle"] == pytest.approx(69.1e-9, rel=0.02)


def test_slow_tail_is_seen_beyond_the_normal_phi2():
    # 0.5 % left with a 150 ns time constant is within 0.1 % after 241 ns,
    # and at the end of the normal phi2 0.5 % exp(-357/150) = 0.046 % is
    # left, which a band around the output at that point would hide (184 ns)
    found = settle.settling(record(10e-9, tail=(0.005, 150e-9)), 1.2)
    assert found["settle"] == pytest.approx(150e-9 * math.log(5), rel=0.02)
    assert found["end_error"] == pytest.approx(-0.005 * math.exp(-357 / 150), rel=0.02)
    slower = settle.settling(record(10e-9, tail=(0.01, 300e-9)), 1.2)
    assert slower["settle"] > slower["window"]
    assert abs(slower["end_error"]) > 1e-3


def test_ringing_counts_to_the_last_excursion():
    rows = record(5e-9)
    for row in rows:
        if 1100e-9 <= row[0] < 1101e-9:
            row[1] += 0.01
    found = settle.settling(rows, 1.2)
    assert found["settle"] == pytest.approx(201e-9, abs=1e-9)


def test_step_counts_from_the_held_value():
    # the top plates kick the output in the 3 ns before P2D
    rows = record(10e-9)
    for row in rows:
        if 897e-9 <= row[0] < 900e-9:
            row[1] = -0.1
    assert settle.settling(rows, 1.2)["step"] == pytest.approx(0.25, rel=1e-3)


def test_unsettled_or_short_reference_fails():
    # a tail that is still moving at the end of the record
    with pytest.raises(settle.RecordError, match="not settled"):
        settle.settling(record(10e-9, tail=(0.01, 1e-6)), 1.2)
    with pytest.raises(settle.RecordError, match="held for"):
        settle.settling(record(10e-9, stop=1.6e-6), 1.2)


def test_phi2_that_ends_is_refused():
    rows = record(10e-9)
    for row in rows:
        if row[0] >= 1.3e-6:
            row[3] = 0.0
    with pytest.raises(settle.RecordError, match="not held"):
        settle.settling(rows, 1.2)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(settle.RecordError):
        settle.read_columns(tmp_path / "absent.txt", 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 nan 0 0\n" * 20)
    with pytest.raises(settle.RecordError):
        settle.read_columns(bad, 3)
    with pytest.raises(settle.RecordError):
        settle.settling([[k * 1e-9, 0.0, 0.0, 0.0] for k in range(50)], 1.2)
