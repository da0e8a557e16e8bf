"""The rotation cells' post on drawn records: rule, coverage, select timing and REF-high glitches."""

import numpy as np
import pytest

from kawmod import dwasel
from kawmod.records import RecordError

VDD = 1.2
RAMP = 0.1e-9
CODES = [0, 3, 1, 0, 3, 1, 0, 3, 1, 2, 2, 2, 3, 0]


def apply_enables(step, name, moment, selected, ref_high):
    """DPOS and DNEG of one unit with their complements, as the unit's gates make them."""
    positive = int(ref_high and selected)
    negative = int(ref_high and not selected)
    step(f"{name}.dpos", moment, positive)
    step(f"{name}.dposb", moment, 1 - positive)
    step(f"{name}.dneg", moment, negative)
    step(f"{name}.dnegb", moment, 1 - negative)


def record(codes=CODES, rule=dwasel.expected_selects, select_delay=0.5e-9):
    """A record of the bench's signals with ideal edges, the selects following `rule`."""
    high_at_start = {f"s{unit}b" for unit in range(3)} | {name for name in dwasel.ENABLES if name.endswith("b")}
    events = {name: [(0.0, int(name in high_at_start))] for name in dwasel.SIGNALS + dwasel.ENABLES}

    def step(name, moment, level):
        events[name].append((moment, level))

    selects = rule(codes)
    previous = (0, 0, 0)
    for cycle, code in enumerate(codes):
        start = dwasel.CLOCK_START + cycle * dwasel.PERIOD
        fall, decision, p2d, end = start + 391.5e-9, start + 392.7e-9, start + 405e-9, start + dwasel.PERIOD + 3e-9
        step("clk", start, 1)
        step("clk", start + 390.6e-9, 0)
        step("p1", start + 13e-9, 1)
        step("p1", fall, 0)
        step("p2d", p2d, 1)
        step("p2d", end, 0)
        for side in ("ref1", "ref2"):
            step(side, p2d + 0.2e-9, 1)
            step(side, end + 0.2e-9, 0)
        for bit in range(3):
            step(f"d{bit}", decision, int(bit < code))

        # the pointer moves at the rise of P1 with the last code still in
        if cycle and rule is dwasel.expected_selects:
            pointer = dwasel.pointers(codes)[cycle]
            for unit in range(3):
                held = int((unit - pointer) % 3 < codes[cycle - 1])
                step(f"s{unit}", start + 13.7e-9, held)
                step(f"s{unit}b", start + 13.85e-9, 1 - held)

        chosen = selects[cycle]
        moment = decision + select_delay
        for unit in range(3):
            step(f"s{unit}", moment, chosen[unit])
            step(f"s{unit}b", moment + 0.15e-9, 1 - chosen[unit])

        # enables follow REF and the select that holds when REF rises,
        # or the late select where it comes while REF is high
        for unit in range(3):
            for units in (0, 3):
                name = dwasel.ENABLE_UNITS[units + unit]
                if moment > p2d:
                    apply_enables(step, name, p2d + 0.5e-9, previous[unit], True)
                apply_enables(step, name, max(p2d + 0.5e-9, moment + 0.3e-9), chosen[unit], True)
                apply_enables(step, name, end + 0.5e-9, 0, False)
        previous = chosen

    stop = dwasel.CLOCK_START + len(codes) * dwasel.PERIOD + 30e-9
    grid = {0.0, stop}
    shapes = {}
    for name, changes in events.items():
        times, levels = [0.0], [changes[0][1] * VDD]
        for moment, level in sorted(changes[1:]):
            times += [moment, moment + RAMP]
            levels += [levels[-1], level * VDD]
        shapes[name] = (times, levels)
        grid.update(times)
    grid = np.array(sorted(moment for moment in grid if moment <= stop))
    columns = [np.interp(grid, *shapes[name]) for name in dwasel.SIGNALS + dwasel.ENABLES]
    return [[moment, *values] for moment, *values in zip(grid, *columns)]


def test_rule_rotates_from_the_pointer():
    assert dwasel.expected_selects([1, 1, 1, 2, 3, 0, 2]) == [
        (1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 1, 0), (1, 1, 1), (0, 0, 0), (1, 0, 1)]
    assert dwasel.pointers([1, 1, 1, 2, 3, 0, 2]) == [0, 1, 2, 0, 2, 2, 2]


def test_bench_codes_visit_every_count_from_every_pointer():
    assert set(zip(dwasel.pointers(CODES), CODES)) == {(p, n) for p in range(3) for n in range(4)}


def test_clean_record_passes():
    figures = dwasel.analyse(record(), VDD)
    assert figures["counts"] == CODES
    assert figures["selections_differing"] == 0
    assert figures["ref_high_transitions"] == 0
    assert figures["decision_to_sel_ns"] == pytest.approx(0.65, abs=0.01)
    assert figures["sel_before_p2d_margin_ns"] == pytest.approx(11.66, abs=0.05)


def test_unit_selects_without_rotation_differ():
    def fixed(codes):
        return [tuple(int(unit < count) for unit in range(3)) for count in codes]

    figures = dwasel.analyse(record(rule=fixed), VDD)
    expected = dwasel.expected_selects(CODES)
    assert figures["selections_differing"] == sum(1 for want, got in zip(expected, fixed(CODES)) if want != got) > 0


def test_select_after_p2d_misses_the_margin_and_moves_switches_under_ref():
    figures = dwasel.analyse(record(select_delay=20e-9), VDD)
    assert figures["sel_before_p2d_margin_ns"] < 0
    assert figures["ref_high_transitions"] > 0


def test_codes_that_leave_out_a_pointer_fail():
    with pytest.raises(RecordError, match="leave out"):
        dwasel.analyse(record(codes=[1] * 14), VDD)


def test_short_record_fails():
    with pytest.raises(RecordError, match="ends before"):
        dwasel.analyse(record()[:-200], VDD)
