"""Results table from a run's values.csv."""

import pytest

from kawmod import datasheet


def test_table_has_every_row_and_rounds(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsndr_peak,tt,80.9123,dB,schematic\n"
                      "sndr_peak,ss_cold,81.93,dB,schematic\ndc_zero,tt_vin_0,0.016,% FS,schematic\n")
    text = datasheet.table("signoff/kawmodulator.toml", values)
    assert "| sndr_peak | ≥ 78 dB | 80.91 | 81.93 |  | model |" in text
    assert "| dc_zero | ≤ 0.5 % FS | 0.016 |" in text
    assert "| offset_cal | ≤ 1 mV | no figure |" in text


def test_document_without_markers_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "page.md").write_text("no table here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_table("page.md", "| table |")


def test_empty_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table("signoff/kawmodulator.toml", values)
