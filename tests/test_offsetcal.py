import re

import pytest

from kawmod import loopbench, offset, offsetcal
from test_offset import VDD, record


def pwl_points(line):
    values = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time.rstrip("n")) * 1e-9, float(level)) for time, level in zip(values[::2], values[1::2])]


def level_at(points, at):
    level = points[0][1]
    for time, value in points:
        if time <= at:
            level = value
    return level


def test_each_code_goes_on_while_the_reset_is_high():
    codes = [33, 30, 63]
    lines = offsetcal.stimulus(codes, VDD)
    reset = pwl_points(next(line for line in lines if line.startswith("vrst")))
    bits = [pwl_points(next(line for line in lines if line.startswith(f"vt{bit} "))) for bit in range(6)]
    releases = [time for (time, level), (_, before) in zip(reset[1:], reset) if level == 0 and before > 0]
    assert len(releases) == len(codes)
    assert releases[1] - releases[0] == pytest.approx(offsetcal.SEGMENT)

    for release, code in zip(releases, codes):
        applied = sum(int(level_at(bits[bit], release) > VDD / 2) << bit for bit in range(6))
        assert applied == code
    for bit in range(6):
        for time, _ in bits[bit][1:]:
            assert time < 1e-6 or level_at(reset, time) == VDD


def test_strict_settings_tighten_reltol_and_step():
    fast = offsetcal.stimulus([32], VDD)
    strict = offsetcal.stimulus([32], VDD, loopbench.STRICT_SETTINGS)
    assert ".option reltol=0.001" in fast and fast[-1].endswith(" 20n")
    assert ".option reltol=0.0001" in strict and strict[-1].endswith(" 2n")


def test_normal_mode_runs_need_calm_low():
    rows = record([(33, 0.4e-3), (30, -1.2e-3)], cycles=4, calm=0.0)
    found = offset.runs(rows, VDD, calibrating=False)
    assert [code for code, _ in found] == [33, 30]
    drifts = [-(reads[3] - reads[1]) / 2 * offset.CAPACITOR_RATIO for _, reads in found]
    assert drifts == pytest.approx([0.4e-3, -1.2e-3], abs=1e-9)
    with pytest.raises(offset.RecordError):
        offset.runs(rows, VDD)
    with pytest.raises(offset.RecordError):
        offset.runs(record([(33, 0.4e-3)], cycles=4), VDD, calibrating=False)


def test_strict_rerun_only_after_a_too_small_time_step(tmp_path):
    tried = []

    def stopped(settings):
        tried.append(settings)
        if settings == loopbench.FAST_SETTINGS:
            (tmp_path / "deck.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
            raise loopbench.BenchError("deck.log: stopped")
        return "done"

    assert loopbench.strict_if_stopped(tmp_path, "deck", stopped) == ("done", True)
    assert tried == [loopbench.FAST_SETTINGS, loopbench.STRICT_SETTINGS]
    assert (tmp_path / "deck_fast.log").exists()

    def broken(settings):
        (tmp_path / "other.log").write_text("Error: unknown subckt\n")
        raise loopbench.BenchError("other.log: error")

    with pytest.raises(loopbench.BenchError):
        loopbench.strict_if_stopped(tmp_path, "other", broken)
