import pytest

from kawmod import crossings

HEADER = """* run at ss, 1.08 V, 105 C
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_bcs
.temp 105.0
.param vdd=1.08
"""

CORNER = {"name": "ss_hot_low", "process": "ss", "vdd": 1.08, "temp": 105, "res": "wcs", "cap": "bcs"}


def test_deck_settings_read_back(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    found = crossings.deck_settings(tmp_path)
    assert found == {"process": "ss", "vdd": 1.08, "temp": 105.0, "res": "wcs", "cap": "bcs"}
    assert crossings.check_settings(found, CORNER) == []


def test_command_bench_header_and_wrong_corner(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace("mos_ss", "mos_ff").replace("105.0", "-40"))
    found = crossings.deck_settings(tmp_path)
    problems = crossings.check_settings(found, CORNER)
    assert any(p.startswith("process ff") for p in problems)
    assert any(p.startswith("temp -40") for p in problems)


def test_row_temperature_overrides_the_corner(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    found = crossings.deck_settings(tmp_path)
    cold = dict(CORNER, temp=-40)
    assert crossings.check_settings(found, cold, {"temp": "105"}) == []
    assert crossings.check_settings(found, cold) != []


def test_deck_without_corner_lines_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.param vdd=1.2\n")
    with pytest.raises(crossings.CrossingError):
        crossings.deck_settings(tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.deck_settings(tmp_path / "absent")


def test_values_and_misses(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "tgate_ron,ss_hot_low,6.2,kOhm,schematic\n"
                    "tgate_ron,ff_hot_low,3.1,kOhm,schematic\n"
                    "noise,ss_hot_low temp=105.0,24,uV,schematic\n")
    values = crossings.read_values(path)
    assert values[("tgate_ron", "ss_hot_low")] == (6.2, "")
    assert values[("noise", "ss_hot_low")] == (24.0, "temp=105.0")
    rows = [{"name": "tgate_ron", "figure": "tgate_ron.ron_max_kohm", "max": 5, "unit": "kOhm"},
            {"name": "noise", "figure": "noise.in_noise_uv", "max": 25, "unit": "uV"}]
    corners = [{"name": "ss_hot_low"}, {"name": "ff_hot_low"}]
    lines, misses = crossings.table(rows, corners, values)
    assert ("tgate_ron", "tgate_ron", "ss_hot_low", "6.2 kOhm") in misses
    assert ("noise", "noise", "ff_hot_low", "no figure") in misses
    assert len(misses) == 2
    assert any("**6.2 missed**" in line for line in lines)
    assert any("| 3.1 |" in line or "| 3.1 " in line for line in lines)


def test_limits_both_ways_and_rows_held_elsewhere():
    row = {"name": "resonator_g", "figure": "resonator_g.g_ppm", "min": 723, "max": 883}
    assert crossings.judge(row, 800)
    assert not crossings.judge(row, 700)
    assert not crossings.judge(row, 900)
    assert crossings.limit_text(row) == "723 to 883"
    budget = {"name": "cmp_supply", "figure": "cmp_decide.idd_ua", "max": 35, "corners": ["tt"]}
    lines, misses = crossings.table([budget], [{"name": "ss_hot_low"}],
                                    {("cmp_supply", "ss_hot_low"): (40.0, "")})
    assert misses == []
    assert "not judged" in lines[-1]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntgate_ron,,x,kOhm,schematic\n")
    with pytest.raises((crossings.CrossingError, ValueError)):
        crossings.read_values(path)


def test_page_results_read_back_the_table():
    rows = [{"name": "tgate_ron", "figure": "tgate_ron.ron_max_kohm", "max": 5, "unit": "kOhm"},
            {"name": "cmp_supply", "figure": "cmp_decide.idd_ua", "max": 35, "unit": "uA", "corners": ["tt"]},
            {"name": "noise", "figure": "noise.in_noise_uv", "max": 25, "unit": "uV"}]
    corners = [{"name": "ss_hot_low", "process": "ss", "vdd": 1.08, "temp": 105},
               {"name": "ff_hot_low", "process": "ff", "vdd": 1.08, "temp": 105}]
    values = {("tgate_ron", "ss_hot_low"): (6.2, ""), ("tgate_ron", "ff_hot_low"): (3.1, ""),
              ("cmp_supply", "ss_hot_low"): (23.4, ""), ("noise", "ff_hot_low"): (20.64, "temp=105")}
    checked = {"ss_hot_low": "3 read, all as set", "ff_hot_low": "3 read, all as set"}
    text = crossings.document("signoff sim", corners, rows, values, checked,
                              {"tgate_ron": 3.0, "noise": 16.0}, failed=["noise"])
    found, cpu_seconds, failed = crossings.page_results(text, corners)
    assert found == values
    assert cpu_seconds == {"tgate_ron": 3.0, "noise": 16.0}
    assert failed == {"noise"}


def test_page_with_unreadable_figure_fails():
    corners = [{"name": "ss_hot_low"}]
    with pytest.raises(crossings.CrossingError):
        crossings.page_results("| tgate_ron | tgate_ron | ≤ 5 | kOhm | about six |\n", corners)
