import importlib.util
from pathlib import Path

import pytest

from kawmod import model
from kawmod.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

LOG = """\
param_vref = 0.5
param_g = 0.000840868
running 10 amplitudes
sndr_m40_dbfs_db = 44.93
sndr_m1p5_dbfs_db = 81.13
sndr_m3_dbfs_db = 81.23
sndr_p0p5_dbfs_db = 70.00
peak_dbfs = -3
sndr_db = 81.23
sndr_mismatch_1_db = 78.13
status = done
"""


def test_figures_from_log():
    figures = plots.read_figures(LOG)
    assert figures["peak_dbfs"] == -3
    assert figures["param_g"] == pytest.approx(8.40868e-4)
    assert "status" not in figures


def test_last_value_kept():
    assert plots.read_figures("x = 1\nx = 2\n")["x"] == 2


def test_amplitude_sweep():
    sweep = plots.amplitude_sweep(plots.read_figures(LOG))
    assert sweep == [(-40, 44.93), (-3, 81.23), (-1.5, 81.13), (0.5, 70.0)]


def test_parameters_complete():
    text = "".join(f"param_{name} = {index}\n" for index, name in enumerate(model.NAMES))
    params = plots.model_parameters(plots.read_figures(text + "param_extra = 1\n"))
    assert list(params) == list(model.NAMES)
    assert params[model.NAMES[3]] == 3


def test_parameters_missing():
    with pytest.raises(RecordError, match="vref"):
        plots.model_parameters(plots.read_figures("param_g = 1e-3\n"))


@pytest.mark.parametrize("name, corner, conditions", [
    ("tt", "tt", {}),
    ("ss_cold", "ss_cold", {}),
    ("tt_vin_-0.25", "tt", {"vin": "-0.25"}),
    ("ss_cold_vin_0.25", "ss_cold", {"vin": "0.25"}),
    ("tt_temp_105", "tt", {"temp": "105"}),
    ("ff_hot_sample_3", "ff_hot", {"sample": "3"}),
])
def test_point_names(name, corner, conditions):
    assert plots.split_point(name) == (corner, conditions)


def test_deck_parameter_last_wins(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vin=0\n.param vdd=1.2\n.param vin=-0.25\n")
    assert plots.deck_parameter(tmp_path, "vin") == "-0.25"
    assert plots.deck_parameter(tmp_path, "temp") is None


def test_both_layouts(tmp_path):
    for folder in ("kawmodulator/spec/noise/tt_temp_105", "kawmodulator/spec/noise/ff_hot_temp_105",
                   "kawmodulator.sim.noise/spec/noise/ss_cold_temp_105",
                   "kawmodulator/spec/noise/tt_sample_1", "kawmodulator/spec/ota1_ac/tt"):
        (tmp_path / folder).mkdir(parents=True)
    points = plots.nominal(plots.find_points(tmp_path, "noise"))
    assert [point.label for point in points] == ["tt temp=105", "ss_cold temp=105", "ff_hot temp=105"]
