import pytest

from kawmod import offset

PERIOD = 781.25e-9
VDD = 1.2


def record(runs, cycles=5, step=5e-9, release_jump=0.0, calm=VDD):
    """Rows of (time, x1, P1, RST, code, CALM) for runs of (code, offset).

    Every run has one reset cycle and `cycles` integrating cycles, and each
    phi2 moves x1 by -offset / 4 as Cs1/Ci1 = 1/4 does.
    """
    rows = []
    length = (1 + cycles) * PERIOD
    t = 0.0
    end = len(runs) * length + 0.6 * PERIOD
    while t <= end:
        index = min(int(t // length), len(runs) - 1)
        code, vos = runs[index]
        local = t - index * length
        cycle = int(local // PERIOD)
        phase = local - cycle * PERIOD
        p1 = VDD if phase < PERIOD / 2 else 0.0
        rst = VDD if local < PERIOD + 9e-9 or (index > 0 and local < 9e-9) else 0.0
        if index + 1 < len(runs) and local > (cycles + 1) * PERIOD - 0.2 * PERIOD:
            rst = VDD
        integrated = max(cycle - 1, 0) + (1 if cycle >= 1 and phase >= PERIOD / 2 else 0)
        x1 = 0.0 if rst else release_jump - integrated * vos / 4
        rows.append([t, x1, p1, rst, float(code), calm])
        t += step
    return rows


def test_known_offsets_and_spare():
    found = offset.figures(record([(32, 1e-3), (0, -20e-3), (63, 22e-3)]), VDD)
    assert found["vos_mv"] == pytest.approx(1.0, abs=1e-3)
    assert found["vos_code0_mv"] == pytest.approx(-20.0, abs=1e-3)
    assert found["vos_code63_mv"] == pytest.approx(22.0, abs=1e-3)
    assert found["step_mv"] == pytest.approx(42 / 63, rel=1e-3)
    assert found["spare_steps"] == pytest.approx(30.0, rel=1e-3)


def test_spare_takes_the_nearer_end_in_either_order():
    found = offset.figures(record([(32, 1e-3), (0, -22e-3), (63, 20e-3)]), VDD)
    assert found["spare_steps"] == pytest.approx(30.0, rel=1e-3)
    found = offset.figures(record([(63, 20e-3), (32, 1e-3), (0, -22e-3)]), VDD)
    assert found["spare_steps"] == pytest.approx(30.0, rel=1e-3)


def test_release_step_does_not_count():
    found = offset.figures(record([(32, 1e-3), (0, -20e-3), (63, 22e-3)], release_jump=0.05), VDD)
    assert found["vos_mv"] == pytest.approx(1.0, abs=1e-3)


def test_offset_beyond_the_range_gives_negative_spare():
    found = offset.figures(record([(32, 25e-3), (0, 5e-3), (63, 47e-3)]), VDD)
    assert found["spare_steps"] == pytest.approx(-7.5, rel=1e-3)


def test_reversed_trim_fails():
    with pytest.raises(offset.RecordError):
        offset.figures(record([(32, 1e-3), (0, 20e-3), (63, -22e-3)]), VDD)


def test_calm_low_or_missing_code_fails():
    with pytest.raises(offset.RecordError):
        offset.figures(record([(32, 1e-3), (0, -20e-3), (63, 22e-3)], calm=0.0), VDD)
    with pytest.raises(offset.RecordError):
        offset.figures(record([(32, 1e-3), (0, -20e-3)]), VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(offset.RecordError):
        offset.read_columns(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 0 0 0 0 32 0 nan\n" * 200)
    with pytest.raises(offset.RecordError):
        offset.read_columns(bad)
