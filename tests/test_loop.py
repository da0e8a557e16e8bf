import math

import numpy as np
import pytest

from kawmod import loop

FREQ = np.logspace(1, 9, 4001)


def macromodel(cgate=0.0, gm=0.46e-3, dc_db=69, cl=0.5e-12, ci=8e-12, cs=2e-12, pole=200e6):
    """Integrator half-circuit with a Tian probe between the virtual ground and the gate."""
    go = gm / 10 ** (dc_db / 20)
    gx = 1e-3
    cx = gx / (2 * math.pi * pole)
    runs = []
    for source, injected in ((1.0, 0.0), (0.0, 1.0)):
        columns = []
        for f in FREQ:
            s = 2j * math.pi * f
            # unknowns: v_drive, v_gate, v_pole, v_out, probe current (drive to gate)
            m = np.zeros((5, 5), dtype=complex)
            b = np.zeros(5, dtype=complex)
            m[0, 0], m[0, 3], m[0, 4] = s * (ci + cs), -s * ci, 1
            b[0] = injected
            m[1, 1], m[1, 4] = s * cgate, -1
            m[2, 1], m[2, 2] = -gx, gx + s * cx
            m[3, 0], m[3, 2], m[3, 3] = -s * ci, gm, go + s * (cl + ci)
            m[4, 0], m[4, 1] = -1, 1
            b[4] = source
            columns.append(np.linalg.solve(m, b))
        runs.append(np.array(columns))
    voltage, current = runs
    i_gate = current[:, 4]
    return dict(v_drive=voltage[:, 0], v_gate=voltage[:, 1], v_out=voltage[:, 3],
                i_drive=1.0 - i_gate, i_gate=i_gate, closed=-current[:, 3] / current[:, 0])


def exact(cgate=0.0, gm=0.46e-3, dc_db=69, cl=0.5e-12, ci=8e-12, cs=2e-12, pole=200e6):
    s = 2j * math.pi * FREQ
    shunt = cs + cgate
    beta = ci / (ci + shunt)
    load = gm / 10 ** (dc_db / 20) + s * (cl + ci * shunt / (ci + shunt))
    return gm * beta / (load * (1 + s / (2 * math.pi * pole)))


def test_macromodel_phase_margin_and_crossing():
    run = macromodel()
    gain = loop.loop_gain(FREQ, run["v_drive"], run["v_gate"], run["i_drive"], run["i_gate"])
    assert loop.phase_margin(FREQ, gain) == pytest.approx(83, abs=2)
    assert loop.unity_crossing(FREQ, gain) == pytest.approx(loop.unity_crossing(FREQ, exact()), rel=0.01)
    assert loop.unity_crossing(FREQ, gain) == pytest.approx(27.6e6, rel=0.02)


def test_gate_capacitance_is_counted():
    run = macromodel(cgate=0.33e-12)
    gain = loop.loop_gain(FREQ, run["v_drive"], run["v_gate"], run["i_drive"], run["i_gate"])
    assert np.allclose(gain, exact(cgate=0.33e-12), rtol=1e-6)
    assert loop.unity_crossing(FREQ, gain) == pytest.approx(24.5e6, rel=0.03)


def test_reading_the_virtual_ground_is_wrong():
    run = macromodel()
    assert loop.phase_margin(FREQ, run["closed"]) < 20


def test_single_pole_known_answer():
    gain = 1000 / (1 + 1j * FREQ / 1e4)
    assert loop.unity_crossing(FREQ, gain) == pytest.approx(1e7, rel=0.01)
    assert loop.phase_margin(FREQ, gain) == pytest.approx(90.06, abs=0.1)
    assert loop.gain_db(FREQ, gain, at=10) == pytest.approx(60, abs=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, -1000 / (1 + 1j * FREQ / 1e4))


def test_worst_in_both_orders():
    assert loop.worst([48.0, 71.0]) == 48.0
    assert loop.worst([71.0, 48.0]) == 48.0
    assert loop.worst([3.0, 7.5], lowest=False) == 7.5
    assert loop.worst([7.5, 3.0], lowest=False) == 7.5


@pytest.mark.parametrize("values", [[], [60.0, float("nan")], [None, 60.0]])
def test_worst_refuses_missing_figures(values):
    with pytest.raises(ValueError):
        loop.worst(values)


def test_garbled_runs_are_refused():
    gain = 1000 / (1 + 1j * FREQ / 1e4)
    with pytest.raises(ValueError):
        loop.unity_crossing(FREQ[::-1], gain)
    with pytest.raises(ValueError):
        loop.unity_crossing(FREQ, gain[:-1])
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, broken)
    with pytest.raises(ValueError):
        loop.unity_crossing(FREQ, 0.5 * np.ones_like(gain))
    with pytest.raises(ValueError):
        loop.unity_crossing(FREQ, 1e6 * np.ones_like(gain))


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e3 0.5 -0.25 1e3 2 0\n1e4 0.4 -0.3 1e4 1 1\n")
    freq, (first, second) = loop.read_wrdata(good, 2)
    assert freq.tolist() == [1e3, 1e4]
    assert first[0] == 0.5 - 0.25j and second[1] == 1 + 1j
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 0.5 -0.25\n")
    with pytest.raises(ValueError):
        loop.read_wrdata(bad, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        loop.read_wrdata(empty, 1)


def test_dr1_macromodel_with_the_pair_gate():
    run = macromodel(cgate=0.33e-12)
    gain = loop.loop_gain(FREQ, run["v_drive"], run["v_gate"], run["i_drive"], run["i_gate"])
    assert loop.phase_margin(FREQ, gain) == pytest.approx(83, abs=2)
    assert loop.unity_crossing(FREQ, gain) == pytest.approx(24.5e6, rel=0.03)


def test_leakage_at_low_frequency_keeps_the_margin():
    # A 20 Hz high-pass from switch leakage must not move the margin or the sign check
    s = 2j * math.pi * FREQ
    clean = 1000 / (1 + s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 2e8))
    leaky = clean * (s / (2 * math.pi * 20)) / (1 + s / (2 * math.pi * 20))
    assert abs(np.degrees(np.angle(leaky[0]))) > 45
    assert loop.phase_margin(FREQ, leaky) == pytest.approx(loop.phase_margin(FREQ, clean), abs=0.2)
    assert loop.unity_crossing(FREQ, leaky) == pytest.approx(1e7, rel=0.01)
    # at 3 kHz the loop gain starts below unity and must still be read
    low = 200 / (1 + s / (2 * math.pi * 5e4)) / (1 + s / (2 * math.pi * 2e8))
    late = low * (s / (2 * math.pi * 3e3)) / (1 + s / (2 * math.pi * 3e3))
    assert abs(late[0]) < 1
    assert loop.phase_margin(FREQ, late) == pytest.approx(loop.phase_margin(FREQ, low), abs=0.2)
    assert loop.phase_margin(FREQ, late) == pytest.approx(87.4, abs=0.3)
    with pytest.raises(ValueError):
        loop.phase_margin(FREQ, -leaky)
