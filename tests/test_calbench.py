"""Calibration bench helpers, the model's capacitor deck and the typed-in worst samples."""

import pytest

from kawmod import calbench, model, modelbench, modelparams
from kawmod.loopbench import BenchError


def test_offset_rises_with_code_from_mid():
    params = dict(model.IDEAL)
    assert calbench.offset_at(params, 1e-3, 32) == pytest.approx(1e-3)
    assert calbench.offset_at(params, 0, 33) == pytest.approx(params["w0"])
    assert calbench.offset_at(params, 0, 31) == pytest.approx(sum(params[f"w{bit}"] for bit in range(5)) - params["w5"])


def test_range_cases_need_both_ends():
    params = dict(model.IDEAL)
    low, high = calbench.range_cases(params)
    step = params["w0"]
    assert calbench.offset_at(params, low.vos1_mid, 0) == pytest.approx(-0.2 * step)
    assert calbench.offset_at(params, high.vos1_mid, 63) == pytest.approx(0.2 * step)


def outcome(**changes):
    values = dict(case=calbench.Case("x", 0.0), done=True, cycles=428, code=32, residual=0.0, bound=0.3e-3,
                  best_code=32, rst1_cycles=38, rst2_cycles=230, calm_low_early=0, unknown=0)
    values.update(changes)
    return calbench.Outcome(**values)


def test_faults_name_each_slip():
    assert calbench.faults(outcome()) == []
    assert calbench.faults(outcome(cycles=429))
    assert calbench.faults(outcome(rst2_cycles=38))
    assert calbench.faults(outcome(residual=0.5e-3))
    assert calbench.faults(outcome(done=False))
    assert calbench.faults(outcome(calm_low_early=1))


def test_calibration_on_the_ideal_model_ends_on_the_nearest_code(tmp_path):
    params = dict(model.IDEAL, noise_rms=0.0)
    cases = [calbench.Case("plus", 3.1e-3), calbench.Case("minus", -3.1e-3)] + calbench.range_cases(params)
    for result in calbench.run_cases(str(tmp_path), params, cases):
        assert calbench.faults(result) == []
        assert result.code == result.best_code


def test_capacitor_deck_reads_every_ratio_from_the_cells():
    deck = modelparams.capacitor_deck()
    for name in modelparams.CAPACITORS:
        assert any(line.startswith(f"v{name} ") for line in deck)
    assert sum(line.startswith("xcs1_") for line in deck) == 3
    assert sum(line.startswith("xci1_") for line in deck) == 12
    assert sum(line.startswith("xc2d_") for line in deck) == 3


def test_worst_cases_exist_for_every_corner():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert modelbench.worst_cases(corner)
    with pytest.raises(BenchError):
        modelbench.worst_cases("nokit_corner")

