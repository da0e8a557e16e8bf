import os

import pytest

from kawmod import cputime


def make_run(folder, start, end, log="run.log", first="run.sp"):
    folder.mkdir(parents=True)
    (folder / first).write_text("deck")
    (folder / log).write_text("log")
    os.utime(folder / first, (start, start))
    os.utime(folder / log, (end, end))


def test_minutes_add_up_per_bench_and_keep_the_longest(tmp_path):
    make_run(tmp_path / "mod_dc" / "tt", 1000, 1600)
    make_run(tmp_path / "mod_dc" / "ss_cold", 1000, 1120)
    make_run(tmp_path / "ota1_ac" / "tt", 50, 110, log="command.log", first="command.log.cmd")
    table = cputime.bench_minutes(tmp_path)
    assert table["mod_dc"] == (2, pytest.approx(12.0), pytest.approx(10.0))
    assert table["ota1_ac"] == (1, pytest.approx(1.0), pytest.approx(1.0))
    text = cputime.markdown(table)
    assert text.index("mod_dc") < text.index("ota1_ac")
    assert "| all | 3 | 13.0 |" in text


def test_a_run_without_its_log_or_with_its_times_swapped_fails(tmp_path):
    (tmp_path / "mod_dc" / "tt").mkdir(parents=True)
    (tmp_path / "mod_dc" / "tt" / "run.sp").write_text("deck")
    with pytest.raises(cputime.TimingError):
        cputime.bench_minutes(tmp_path)
    make_run(tmp_path / "trim" / "tt", 500, 400)
    with pytest.raises(cputime.TimingError):
        cputime.run_seconds(tmp_path / "trim" / "tt")


def test_missing_folder_fails(tmp_path):
    assert cputime.main([str(tmp_path / "none")]) == 1
