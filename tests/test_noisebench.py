import math

import pytest

from kawmod import noise, noisebench
from test_noise import write_runs

FLAT = """* extracted int9
.subckt int9 VDD VSS OUTP OUTN
X1 a b VSS rppd l=0.22m w=0.5u
X2 tail vgp fp tail sg13_lv_pmos w=6u l=1u
X3 b c VSS rppd l=0.22m
+ w=0.5u
X4 rp VDD VSS rppd l=87.6u w=0.5u
C1 a VSS 1f
.ends
"""

SPARSE = "Using SPARSE 1.3 as Direct Linear Solver\n"
KLU = "Using KLU as Direct Linear Solver\n"


def test_resistor_sizes_counts_every_rppd_and_keeps_each_size_once():
    count, sizes = noisebench.resistor_sizes(FLAT, "int9")
    assert count == 3
    assert sizes == [("0.5u", "0.22m"), ("0.5u", "87.6u")]


@pytest.mark.parametrize("text", [
    "\n".join(line for line in FLAT.split("\n") if "rppd" not in line and not line.startswith("+")),
    FLAT.replace("l=87.6u w=0.5u", "l=87.6u"),
    FLAT.replace("int9", "int8"),
])
def test_resistor_sizes_refuses_a_cell_without_usable_rppd(text):
    with pytest.raises(noisebench.BenchError):
        noisebench.resistor_sizes(text, "int9")


def test_resistor_deck_has_a_divider_and_a_figure_for_each_size():
    lines = noisebench.resistor_deck([("0.5u", "0.22m"), ("0.5u", "87.6u")])
    assert "xrt1a rt1_in rt1_mid 0 rppd w=0.5u l=87.6u" in lines
    assert "xrt1b rt1_mid 0 0 rppd w=0.5u l=87.6u" in lines
    assert "noise v(rt0_mid) vrt0 lin 2 100k 110k" in lines
    assert 'echo "resistor_kelvin_1 = $&kelvin1"' in lines
    assert lines.index(".control") < lines.index("op") < lines.index(".endc") == len(lines) - 1


def test_resistor_kelvin_returns_the_lowest():
    sizes = [("0.5u", "0.22m"), ("0.5u", "87.6u")]
    assert noisebench.resistor_kelvin({"resistor_kelvin_0": 380.7, "resistor_kelvin_1": 377.9}, sizes, 105) == 377.9


@pytest.mark.parametrize("value", [0.0, 1e-3, 200.0, 600.0, math.nan, math.inf])
def test_resistor_kelvin_refuses_a_quiet_or_loud_resistor(value):
    with pytest.raises(noisebench.BenchError):
        noisebench.resistor_kelvin({"resistor_kelvin_0": value}, [("0.5u", "0.22m")], 105)


def test_resistor_kelvin_needs_every_figure():
    with pytest.raises(noisebench.BenchError):
        noisebench.resistor_kelvin({"resistor_kelvin_0": 378.0}, [("0.5u", "0.22m"), ("0.5u", "87.6u")], 105)


def test_check_solver():
    noisebench.check_solver("op\n" + SPARSE * 3, "noise.log")
    for text in ("", SPARSE + KLU, KLU):
        with pytest.raises(noisebench.BenchError):
            noisebench.check_solver(text, "noise.log")


def fake_bench(monkeypatch, tmp_path, noise_log):
    """run() with the decks replaced by canned logs and records."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.replace("int9", "int1core"))
    write_runs(tmp_path)

    def fake_deck(folder, name, parts, environment):
        if name.endswith("_rppd"):
            return SPARSE * 3 + "resistor_kelvin_0 = 379.1\nresistor_kelvin_1 = 378.4\n"
        return noise_log

    monkeypatch.setattr(noisebench, "run_deck", fake_deck)
    monkeypatch.setattr(noisebench, "rig_parts", lambda *arguments: ({"tran_drift_mv": 0.4, "tran_cycles": 24}, []))
    return netlist


def test_run_gives_the_terms_and_the_checks(monkeypatch, tmp_path):
    netlist = fake_bench(monkeypatch, tmp_path, SPARSE * 4 + "out_cm_mv = -9.2\n")
    terms = noisebench.run(tmp_path, tmp_path / "header.spice", netlist, {"SIGNOFF_TEMP": "105"})
    assert terms["rppd_count"] == 3
    assert terms["resistor_kelvin"] == pytest.approx(378.4)
    assert terms["out_cm_mv"] == pytest.approx(-9.2)
    assert terms["tran_drift_mv"] == pytest.approx(0.4)
    assert terms["total"] == pytest.approx(noise.measure(str(tmp_path), 105)["total"])


@pytest.mark.parametrize("log", [SPARSE * 3 + KLU + "out_cm_mv = -9.2\n", SPARSE * 4])
def test_run_refuses_klu_or_a_missing_figure(monkeypatch, tmp_path, log):
    netlist = fake_bench(monkeypatch, tmp_path, log)
    with pytest.raises(noisebench.BenchError):
        noisebench.run(tmp_path, tmp_path / "header.spice", netlist, {"SIGNOFF_TEMP": "105"})


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noisebench.main() == 1
    assert "Error" in capsys.readouterr().out
