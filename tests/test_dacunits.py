import pytest

from kawmod import dacunits
from kawmod.records import RecordError
from test_offsetcal import level_at, pwl_points

VDD = 1.2
PERIOD = dacunits.PERIOD
OFFSET = 0.4e-3


def dac_level(bits, weights):
    """Differential DAC voltage at the input in one cycle; a high unit subtracts its reference step."""
    return sum((2 * bit - 1) * weight for bit, weight in zip(bits, weights)) * dacunits.UNIT_STEP


def readings(deltas):
    """Offset reading of each segment for unit deviations `deltas`, from the charge each cycle moves."""
    weights = [1 + delta for delta in deltas]
    return {name: OFFSET + sum(dac_level(bits, weights) for bits in dacunits.PATTERNS[name]) / 2
            for name in dacunits.SEGMENTS}


@pytest.mark.parametrize("deltas", [[0.4e-3, -1.1e-3, 0.7e-3], [0.7e-3, 0.4e-3, -1.1e-3], [-1.1e-3, 0.7e-3, 0.4e-3]])
def test_solve_returns_the_deviations(deltas):
    assert dacunits.solve(readings(deltas)) == pytest.approx(deltas, abs=1e-9)


def test_swapped_units_read_opposite():
    found = dacunits.solve(readings([-0.4e-3, 1.1e-3, -0.7e-3]))
    assert found == pytest.approx([-0.4e-3, 1.1e-3, -0.7e-3], abs=1e-9)


def test_offset_common_to_every_segment_cancels():
    shifted = {name: value + 0.7e-3 for name, value in readings([0.4e-3, -1.1e-3, 0.7e-3]).items()}
    assert dacunits.solve(shifted) == pytest.approx([0.4e-3, -1.1e-3, 0.7e-3], abs=1e-9)


def test_patterns_hold_one_unit_high_and_one_low():
    held = {"a": (0, 2), "b": (2, 0), "c": (1, 2), "d": (2, 1)}
    assert set(dacunits.PATTERNS) == set(held)
    for name, (high, low) in held.items():
        first, second = dacunits.PATTERNS[name]
        assert first[high] == second[high] == 1 and first[low] == second[low] == 0
        assert sum(first) == 1 and sum(second) == 2


def stimulus_sources():
    lines = dacunits.stimulus(VDD)
    source = {line.split()[0]: pwl_points(line) for line in lines if "pwl(" in line}
    return source, lines


def releases(reset):
    return [time for (time, level), (_, before) in zip(reset[1:], reset) if level == 0 and before > 0]


def test_bits_change_in_phi1_and_hold_each_segment_pattern():
    source, _ = stimulus_sources()
    bits = [source[f"vd{bit}"] for bit in range(3)]
    for points in bits:
        for time, _ in points[1:]:
            assert 150e-9 < time % PERIOD < 250e-9

    starts = releases(source["vrst"])
    assert len(starts) == len(dacunits.SEGMENTS)
    for name, start in zip(dacunits.SEGMENTS, starts):
        for cycle in range(dacunits.READS - 1):
            phi2 = start + cycle * PERIOD + 0.75 * PERIOD
            applied = tuple(int(level_at(points, phi2) > VDD / 2) for points in bits)
            assert applied == dacunits.PATTERNS[name][cycle % 2]


def test_run_uses_the_strict_settings():
    _, lines = stimulus_sources()
    assert ".option reltol=0.0001" in lines and lines[-1].endswith(" 2n")


def write_record(folder, offsets, stop_at=None):
    """wrdata columns of x1, P1, RST, code and CALM for the run that the stimulus gives.

    Each phi2 moves x1 by the DAC step of its cycle, which alternates
    between the levels, plus -offset / 4.
    """
    source, lines = stimulus_sources()
    reset = source["vrst"]
    starts = releases(reset)
    stop = float(lines[-1].split()[2].rstrip("n")) * 1e-9 if stop_at is None else stop_at
    step = 5e-9
    rows = []
    for t in [k * step for k in range(int(stop / step) + 1)] + [stop]:
        phase = t % PERIOD
        rst = level_at(reset, t)
        x1 = 0.0
        if not rst:
            start = max(first for first in starts if first <= t)
            name = dacunits.SEGMENTS[starts.index(start)]
            done = int((t - start) // PERIOD) + (phase > 0.75 * PERIOD)
            zigzag = 0.0417 if done % 2 else 0.0
            x1 = zigzag - done * offsets[name] / 4
        rows.append((t, x1, VDD if phase < PERIOD / 2 else 0.0, rst, 32.0, 0.0))
    text = "".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows)
    (folder / dacunits.RECORD).write_text(text)


def test_record_gives_each_segment_offset(tmp_path):
    expected = readings([0.4e-3, -1.1e-3, 0.7e-3])
    write_record(tmp_path, expected)
    found = dacunits.segment_offsets(tmp_path, VDD)
    assert list(found) == list(dacunits.SEGMENTS)
    for name in dacunits.SEGMENTS:
        assert found[name] == pytest.approx(expected[name], abs=1e-9)


def test_measure_solves_the_run_record(tmp_path, monkeypatch):
    deltas = [0.04e-3, -0.96e-3, 0.92e-3]

    def simulate(folder, *arguments):
        write_record(folder, readings(deltas))
        return "Total analysis time (seconds) = 12.5"

    monkeypatch.setattr(dacunits, "run_bench", simulate)
    weights, found = dacunits.measure(tmp_path, "header", "netlist", {"SIGNOFF_VDD": str(VDD)})
    assert weights == pytest.approx([1 + delta for delta in deltas], abs=1e-9)
    assert found["unit2_pct"] == pytest.approx(-0.096, abs=1e-6)
    assert found["unit_spread_pct"] == pytest.approx(0.096, abs=1e-6)
    assert found["unit_offset_mv"] == pytest.approx(dacunits.UNIT_STEP * (deltas[0] - deltas[2]) * 1e3)
    assert found["unit_cpu_s"] == 12.5


def test_missing_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(RecordError):
        dacunits.segment_offsets(tmp_path, VDD)

    write_record(tmp_path, readings([0, 0, 0]), stop_at=30e-6)
    with pytest.raises(RecordError):
        dacunits.segment_offsets(tmp_path, VDD)

    write_record(tmp_path, readings([0, 0, 0]))
    record = tmp_path / dacunits.RECORD
    lines = record.read_text().split("\n")
    lines[400] = lines[400].rsplit(" ", 1)[0] + " nan"
    record.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        dacunits.segment_offsets(tmp_path, VDD)


def test_segment_cut_short_fails(tmp_path):
    source, _ = stimulus_sources()
    last = releases(source["vrst"])[-1]
    write_record(tmp_path, readings([0, 0, 0]), stop_at=last + 2.5 * PERIOD)
    with pytest.raises(RecordError):
        dacunits.segment_offsets(tmp_path, VDD)


def test_segment_with_fewer_reads_fails(tmp_path):
    source, _ = stimulus_sources()
    late = releases(source["vrst"])[3]
    write_record(tmp_path, readings([0, 0, 0]))
    record = tmp_path / dacunits.RECORD
    rows = [line.split() for line in record.read_text().split("\n") if line]
    for row in rows:
        if late - 10e-9 < float(row[0]) < late + 2 * PERIOD:
            row[5] = f"{VDD:.9e}"
    record.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(RecordError, match="reads"):
        dacunits.segment_offsets(tmp_path, VDD)


def bench_log(deltas):
    return "".join(f"unit{unit}_pct = {delta:.7g}\n" for unit, delta in enumerate(deltas, 1)) + "unit_cpu_s = 1\n"


def test_table_round_trip(tmp_path):
    runs = {"tt": bench_log([-0.0031311, 0.00068087, 0.00245023]),
            "ss_cold": bench_log([0.001, -0.002, 0.001]),
            "ff_hot": bench_log([0.0, 0.0049542, -0.0049542])}
    path = tmp_path / "dac_units.txt"
    path.write_text(dacunits.table_text(runs))
    assert path.read_text().startswith("# int1's DAC unit")
    assert "Generated by `make dac_units`" in path.read_text()
    assert dacunits.committed("ss_cold", path) == pytest.approx([1.00001, 0.99998, 1.00001], abs=1e-12)
    assert dacunits.committed("tt", path)[0] == pytest.approx(1 - 0.031311e-3, abs=1e-12)


def test_table_needs_every_corner_and_unit():
    with pytest.raises(RecordError, match="no dac_units run at ff_hot"):
        dacunits.table_text({"tt": bench_log([0, 0, 0]), "ss_cold": bench_log([0, 0, 0])})
    with pytest.raises(RecordError, match="prints no unit3_pct"):
        dacunits.table_text({corner: "unit1_pct = 0\nunit2_pct = 0\n" for corner in dacunits.CORNERS})


def test_committed_refuses_a_missing_corner_or_a_bad_row(tmp_path):
    path = tmp_path / "dac_units.txt"
    path.write_text("# corner unit1_pct unit2_pct unit3_pct\ntt 0.001 -0.001 0\n")
    with pytest.raises(RecordError, match="no row for the corner nokit_corner"):
        dacunits.committed("nokit_corner", path)
    path.write_text("tt 0.001 -0.001\n")
    with pytest.raises(RecordError, match="expected a corner and three weights"):
        dacunits.committed("tt", path)
    path.write_text("tt 0.001 0.001 0.001\n")
    with pytest.raises(RecordError, match="do not sum to zero"):
        dacunits.committed("tt", path)
    with pytest.raises(RecordError, match="no table"):
        dacunits.committed("tt", tmp_path / "missing.txt")


def test_committed_table_has_every_corner():
    for corner in dacunits.CORNERS:
        weights = dacunits.committed(corner)
        assert sum(weights) == pytest.approx(3, abs=1e-9)
