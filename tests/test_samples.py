import pytest

from kawmod import samples


def write(spec, bench, name, log, post=""):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post:
        (folder / "post.log").write_text(post)


def test_figures_by_corner_and_sample(tmp_path):
    spec = tmp_path / "spec"
    write(spec, "cmp_offset", "tt_sample_2", "noise line\noffset_mid_mv = -3.5\n")
    write(spec, "cmp_offset", "tt_sample_10", "offset_mid_mv = 1.25\n", "spare_steps = 30.1\n")
    write(spec, "cmp_offset", "ss_cold_sample_1", "offset_mid_mv = x\n")
    found = samples.collect(spec, "cmp_offset")
    assert found["tt"][2] == {"offset_mid_mv": -3.5}
    assert found["tt"][10] == {"offset_mid_mv": 1.25, "spare_steps": 30.1}
    assert found["ss_cold"][1] == {}
    lines = samples.table({"tt": found["tt"]}, ["offset_mid_mv"])
    assert lines.index("| 2 | -3.5 |") < lines.index("| 10 | 1.25 |")
    assert "| 1 | no figure |" in samples.table({"ss_cold": found["ss_cold"]}, ["offset_mid_mv"])


def test_corners_with_conditions(tmp_path):
    spec = tmp_path / "spec"
    write(spec, "offset_cal", "ff_hot_input_cm_0.5_sample_3", "offset_mv = 0.25\n")
    write(spec, "offset_cal", "ff_hot_input_cm_0.7_sample_3", "offset_mv = 0.5\n")
    found = samples.collect(spec, "offset_cal")
    assert found["ff_hot_input_cm_0.5"][3] == {"offset_mv": 0.25}
    assert found["ff_hot_input_cm_0.7"][3] == {"offset_mv": 0.5}


def test_missing_bench_fails(tmp_path):
    (tmp_path / "spec" / "cmp_offset" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        samples.collect(tmp_path / "spec", "cmp_offset")
    with pytest.raises(OSError):
        samples.collect(tmp_path / "spec", "absent")


def test_stopped_run_gives_no_figures(tmp_path):
    from kawmod import samples
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3e-05\n"
                                    "run simulation(s) aborted\noffset_worst_mv = 18\n")
    assert samples.figures(folder) == {}


def test_command_bench_figures_and_failures(tmp_path):
    good = tmp_path / "offset_cal" / "tt_sample_1"
    bad = tmp_path / "offset_cal" / "tt_sample_2"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "command.log").write_text("vos_mv = 0.5\noffset_mv = 0.25\n")
    (bad / "command.log").write_text("vos_mv = 0.5\nError: offset_after.log: ngspice reported 'Timestep too small'\n")
    found = samples.collect(tmp_path, "offset_cal")
    assert found["tt"][1] == {"vos_mv": 0.5, "offset_mv": 0.25}
    assert found["tt"][2] == {}
