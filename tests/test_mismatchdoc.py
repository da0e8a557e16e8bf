import pytest

from kawmod import mismatchdoc


def write_sample(root, bench, name, text):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_document_lists_rows_and_samples(tmp_path):
    write_sample(tmp_path, "ota1_offset", "tt_sample_1", "vos_mv = 1.5\nspare_steps = 20\n")
    write_sample(tmp_path, "ota1_offset", "tt_sample_2", "vos_mv = -2.25\nspare_steps = 18\n")
    write_sample(tmp_path, "cmp_offset", "tt_sample_1", "offset_worst_mv = -3\n")
    write_sample(tmp_path, "ota2_offset", "tt_sample_1", "vos_mv = 0.1\n")
    log = "noise\nrow ota2_offset, met on the schematic: 0.2 mV (at most 0.5) at tt\n"
    text = mismatchdoc.document(log, tmp_path)
    assert "- row ota2_offset, met on the schematic" in text
    assert "| 2 | -2.25 |" in text
    assert "| 1 | 1.5 |" in text


def test_log_without_rows_fails():
    with pytest.raises(ValueError):
        mismatchdoc.row_lines("crossings: nothing ran\n")


def test_missing_bench_fails(tmp_path):
    write_sample(tmp_path, "ota1_offset", "tt_sample_1", "vos_mv = 1\n")
    with pytest.raises((ValueError, OSError)):
        mismatchdoc.document("row a, met\n", tmp_path)
