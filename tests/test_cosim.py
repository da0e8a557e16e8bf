import pytest

from kawmod import cosim, loopbench
from kawmod.records import RecordError

PERIOD = 781.25e-9
VDD = 1.2
SETTLE = 2
INTEGRATE = 8
EDGE_DELAY = 2e-9


def record(slopes, kept, step=5e-9, noise=0.0, trim_level=None, first_code=32):
    """Columns of a two-step search with x1 ramping by `slopes` volts a cycle.

    The logic's outputs change 2 ns after each clock rise. `kept` gives the
    trim bits that the decide cycles leave, and `trim_level` can hold bit 5
    at another level after the first decision.
    """
    trial = INTEGRATE + 2
    resets = [SETTLE + k * trial for k in range(len(slopes))]
    last_edge = (resets[-1] + trial) * PERIOD
    columns = {name: [] for name in ("time", "x1", "p1", "rst1", "code", "calm", "t5", "t4")}
    t = 0.0
    while t <= last_edge + 0.5 * PERIOD:
        logic = t - EDGE_DELAY
        cycle = int(logic // PERIOD) if logic >= 0 else -1
        second_half = (t % PERIOD) >= PERIOD / 2
        index = max(k for k in range(len(resets)) if k == 0 or cycle >= resets[k])
        reset = cycle < resets[0] + 1 or cycle in resets or cycle >= resets[-1] + trial
        integrated = cycle - resets[index] - 1 + (1 if second_half else 0)
        x1 = 0.0 if reset else integrated * slopes[index]
        x1 += noise * (1 if cycle % 3 else -2)

        bit5 = 1 if cycle < resets[0] + trial else kept[0]
        bit4 = 0 if cycle < resets[0] + trial else (1 if cycle < resets[0] + 2 * trial else kept[1])
        code = first_code if cycle < resets[0] + trial else 32 * bit5 + 16 * bit4
        t5 = VDD * bit5
        if trim_level is not None and cycle >= resets[0] + trial:
            t5 = trim_level
        columns["time"].append(t)
        columns["x1"].append(x1)
        columns["p1"].append(0.0 if second_half else VDD)
        columns["rst1"].append(VDD if reset else 0.0)
        columns["code"].append(float(code))
        columns["calm"].append(VDD)
        columns["t5"].append(t5)
        columns["t4"].append(VDD * bit4)
        t += step
    return columns


def test_decisions_that_follow_the_slopes():
    steps = cosim.judge(record([5e-4, -8e-4], [1, 0]), VDD)
    assert [step["code"] for step in steps] == [32, 48]
    assert [step["kept"] for step in steps] == [True, False]
    assert all(step["agrees"] for step in steps)
    assert steps[0]["slope"] == pytest.approx(5e-4, rel=1e-6)
    assert steps[1]["slope"] == pytest.approx(-8e-4, rel=1e-6)
    assert steps[0]["reads"] == INTEGRATE


def test_wrong_keep_sense_is_counted():
    steps = cosim.judge(record([-5e-4, 8e-4], [1, 0]), VDD)
    assert [step["agrees"] for step in steps] == [False, False]


def test_cleared_bit_leads_to_the_lower_trial():
    steps = cosim.judge(record([-5e-4, -8e-4], [0, 0]), VDD)
    assert [step["code"] for step in steps] == [32, 16]
    assert all(step["agrees"] for step in steps)


def test_flat_slope_has_a_small_decision_margin(capsys):
    steps = cosim.judge(record([1e-7, -8e-4], [1, 0], noise=1e-4), VDD)
    assert steps[0]["margin"] < 4
    cosim.report(steps, 60.0)
    margin = [line for line in capsys.readouterr().out.splitlines() if line.startswith("decision_margin = ")]
    assert len(margin) == 1 and float(margin[0].split("=")[1]) < 4


def test_trim_between_the_rails_cannot_be_judged():
    with pytest.raises(RecordError, match="between the rails"):
        cosim.judge(record([5e-4, -8e-4], [1, 0], trim_level=0.6), VDD)


def test_unexpected_trial_code_fails():
    with pytest.raises(RecordError, match="tried code"):
        cosim.judge(record([5e-4, -8e-4], [1, 0], first_code=16), VDD)


def test_one_trial_is_too_few():
    with pytest.raises(RecordError, match="1 trials"):
        cosim.judge(record([5e-4], [1]), VDD)


def test_fit_gives_the_slope_and_its_error():
    slope, error = cosim.fit([9.0, 0.0, 1.0, 2.0, 3.0, 4.0])
    assert slope == pytest.approx(1.0)
    assert error == pytest.approx(0.0, abs=1e-12)
    slope, error = cosim.fit([0.0, 0.0, 1.1, 1.9, 3.1, 3.9])
    assert slope == pytest.approx(0.98)
    assert error > 0


def test_settings_replace_the_step_limit_and_add_reltol():
    parts = ["title", ".option rshunt=1e15", ".tran 10n 128.325u 0 2n", ".control"]
    fast = cosim.with_settings(parts, *loopbench.FAST_SETTINGS)
    assert fast[2:4] == [".option reltol=0.001", ".tran 10n 128.325u 0 20n"]
    strict = cosim.with_settings(parts, *loopbench.STRICT_SETTINGS)
    assert strict[2:4] == [".option reltol=0.0001", ".tran 10n 128.325u 0 2n"]


def test_deck_without_one_plain_tran_fails():
    with pytest.raises(cosim.BenchError):
        cosim.with_settings(["title", ".control"], *loopbench.FAST_SETTINGS)
    with pytest.raises(cosim.BenchError):
        cosim.with_settings([".tran 10n 128u"], *loopbench.FAST_SETTINGS)
