import pytest

from kawmod import merge


def unit(name, drain, gate, source, width="2u", ad="1p", as_="3p", model="sg13_lv_pmos", length="1u"):
    return f"{name} {drain} {gate} {source} VDD {model} ad={ad} pd=4u as={as_} ps=8u w={width} l={length} pre_layout=0"


def devices(lines):
    return {line.split()[0]: line for line in lines if merge.parse_mos(line)}


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_parallel_units_sum_width_areas_and_fingers():
    lines = [".subckt core a b c VDD", unit("X1", "a", "b", "c"), unit("X2", "a", "b", "c"), "C1 a c 1f", ".ends"]
    merged = merge.merge_lines(lines)
    kept = devices(merged)
    assert list(kept) == ["X1"]
    values = params(kept["X1"])
    assert merge.number(values["w"]) == pytest.approx(4e-6)
    assert merge.number(values["ad"]) == pytest.approx(2e-12)
    assert merge.number(values["as"]) == pytest.approx(6e-12)
    assert values["ng"] == "2"
    assert "C1 a c 1f" in merged


def test_unit_drawn_the_other_way_brings_its_areas_to_the_matching_node():
    lines = [unit("X1", "a", "b", "c", ad="1p", as_="3p"), unit("X2", "c", "b", "a", ad="1p", as_="3p")]
    values = params(devices(merge.merge_lines(lines))["X1"])
    # X2's drain is node c, the group's source: its 1p joins the source side
    assert merge.number(values["ad"]) == pytest.approx(4e-12)
    assert merge.number(values["as"]) == pytest.approx(4e-12)


def test_different_gate_length_or_model_stay_apart():
    lines = [unit("X1", "a", "b", "c"), unit("X2", "a", "g", "c"), unit("X3", "a", "b", "c", length="2u"),
             unit("X4", "a", "b", "c", model="sg13_lv_nmos")]
    assert len(devices(merge.merge_lines(lines))) == 4


def test_garbled_transistor_fails():
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X1 a b c sg13_lv_pmos w=2u l=1u"])
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X1 a b c VDD sg13_lv_pmos w=two l=1u", "X2 a b c VDD sg13_lv_pmos w=2u l=1u"])


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
