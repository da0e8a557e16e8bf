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


@pytest.mark.parametrize("order", [("0.2556", "0.762", "0.0566"), ("0.762", "0.0566", "0.2556")])
def test_samples_give_the_worst_in_either_order(tmp_path, order):
    values = tmp_path / "values.csv"
    lines = [f"offset_cal,tt sample {k + 1},{value},mV,schematic" for k, value in enumerate(order)]
    lines += ["sndr_peak,tt sample 1,80.1,dB,schematic", "sndr_peak,tt sample 2,79.5,dB,schematic",
              "resonator_g,tt,700,ppm,schematic", "resonator_g,tt,890,ppm,schematic"]
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    text = datasheet.table("signoff/kawmodulator.toml", values)
    assert "| offset_cal | ≤ 1 mV | 0.762 |" in text
    assert "| sndr_peak | ≥ 78 dB | 79.5 |" in text
    assert "| resonator_g | 723 to 883 ppm | 700 |" in text
