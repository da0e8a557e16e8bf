import math
import os

import numpy as np
import pytest

from kawmod import model, spectrum
from kawmod.records import RecordError

HERE = os.path.dirname(os.path.abspath(__file__))
CAL_TRIAL_SOURCES = [os.path.join(model.ROOT, "model", "kawmod_model.sv"),
                     os.path.join(HERE, "cases", "model_cal_trial_tb.sv")]
CLIP_SOURCES = [os.path.join(model.ROOT, "model", "kawmod_model.sv"), os.path.join(HERE, "cases", "model_clip_tb.sv")]
NOISE_SOURCES = [os.path.join(model.ROOT, "model", "kawmod_model.sv"), os.path.join(HERE, "cases", "model_noise_tb.sv")]

NOISELESS = dict(model.IDEAL, noise_rms=0.0)


@pytest.fixture(scope="module")
def verilated(tmp_path_factory):
    """One folder for the module's Verilator runs, so that the model is built once."""
    folder = tmp_path_factory.mktemp("verilated")
    model.compile_model(folder)
    return folder


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    model.compile_model(folder, simulator="icarus")
    return folder


def leak_and_step(parameters, integrator):
    """Pole and step factor of an integrator with finite gain, from the charge at its virtual ground."""
    p = parameters
    gain, inputs = (p["gain1"], p["a1"] + p["g"]) if integrator == 1 else (p["gain2"], p["c2x"] + p["c2d"])
    load = 1 + (1 + inputs) / gain
    return (1 + 1 / gain) / load, 1 / load


def reference_levels(parameters, amp, bin, dc, cycles, states=None, dwa=True):
    """The state equations in plain Python, with the model's order of operations; `states` gets x1 and x2."""
    p = parameters
    tau1 = 1 / (2 * math.pi * p["fu1"] * p["beta1"])
    tau2 = 1 / (2 * math.pi * p["fu2"] * p["beta2"])

    def settled(step, tau, sr):
        step = abs(step)
        linear = sr * tau
        if step <= linear:
            return 1 - math.exp(-p["t_settle"] / tau)
        slew = (step - linear) / sr
        if slew >= p["t_settle"]:
            return sr * p["t_settle"] / step
        return 1 - linear / step * math.exp(-(p["t_settle"] - slew) / tau)

    def saturated(x, limit):
        return max(-limit, min(limit, x))

    p1, k1 = leak_and_step(p, 1)
    p2, k2 = leak_and_step(p, 2)
    vos1 = p["vos1_mid"]
    gain_in = p["a1"] * (p["cu1_1"] + p["cu1_2"] + p["cu1_3"]) / 3
    x1 = x2 = 0.0
    pointer = 0
    levels = []
    for n in range(cycles):
        bits = [x2 > p["th_lo"], x2 > p["th_mid"], x2 > p["th_hi"]]
        count = sum(bits)
        # The first unit after the last one used starts the next selection.
        if dwa:
            units = [False] * 3
            for taken in range(count):
                units[(pointer + taken) % 3] = True
        else:
            units = bits
        v1 = sum(p[f"cu1_{k + 1}"] * (1 if on else -1) for k, on in enumerate(units)) / 3
        v2 = sum(p[f"cu2_{k + 1}"] * (1 if on else -1) for k, on in enumerate(units)) / 3
        u = dc + amp * math.sin(2 * math.pi * bin * n / cycles)
        step1 = gain_in * u - p["a1"] * (p["vref"] * v1 + vos1) - p["g"] * x2
        step2 = p["c2x"] * x1 - p["c2d"] * p["vref"] * v2 - (p["c2x"] + p["c2d"]) * p["vos2"]
        if n == 0:
            x1 = x2 = 0.0
        else:
            x1, x2 = (saturated(p1 * x1 + k1 * settled(step1, tau1, p["sr1"]) * step1, p["vmax1"]),
                      saturated(p2 * x2 + k2 * settled(step2, tau2, p["sr2"]) * step2, p["vmax2"]))
        # The pointer moves in the reset cycle too, since the integrators' reset is not its own.
        if dwa:
            pointer = (pointer + count) % 3
        levels.append(2 * count - 3)
        if states is not None:
            states.append((x1, x2))
    return np.array(levels) / 3


def test_model_follows_state_equations(verilated):
    # slow OTAs, low gain and a mismatched DAC, so leak, slewing and units all act
    parameters = dict(NOISELESS, gain1=300.0, gain2=200.0, fu1=4e6, sr1=0.4e6, fu2=3e6, sr2=0.3e6,
                      cu1_1=1.01, cu1_3=0.98, cu2_2=1.02, vos1_mid=2e-3, vos2=-1e-3, th_hi=0.09)
    amp, bin, dc, cycles = 0.2, 7, 0.05, 512
    runs = {}
    for dwa in (True, False):
        runs[dwa] = model.record(verilated, parameters, amp, bin, dc, cycles, dwa=dwa)
        assert np.array_equal(runs[dwa], reference_levels(parameters, amp, bin, dc, cycles, dwa=dwa))
    assert not np.array_equal(runs[True], runs[False])


def test_rotation_is_invisible_with_equal_units(verilated):
    amp, bin, dc, cycles = 0.2, 7, 0.05, 512
    rotated = model.record(verilated, NOISELESS, amp, bin, dc, cycles, dwa=True)
    assert np.array_equal(rotated, model.record(verilated, NOISELESS, amp, bin, dc, cycles, dwa=False))


def test_finite_gain_leak_from_charge_conservation():
    # no input capacitor leaves the state alone, whatever the gain
    pole, step = leak_and_step(dict(model.IDEAL, a1=0.0, g=0.0, gain1=100.0), 1)
    assert pole == pytest.approx(1.0, abs=1e-15)
    assert step == pytest.approx(1 / 1.01)
    pole, _ = leak_and_step(dict(model.IDEAL, a1=0.25, g=0.0, gain1=1e4), 1)
    assert 1 - pole == pytest.approx(0.25e-4, rel=1e-3)


def test_clipping_follows_state_equations(verilated):
    # an input beyond full scale with low limits, so that both states clip
    parameters = dict(NOISELESS, gain1=300.0, gain2=200.0, vmax1=0.12, vmax2=0.15, vos1_mid=2e-3)
    amp, bin, dc, cycles = 0.4, 5, 0.15, 512
    levels = model.record(verilated, parameters, amp, bin, dc, cycles)
    states = []
    assert np.array_equal(levels, reference_levels(parameters, amp, bin, dc, cycles, states))

    for index, limit in ((0, 0.12), (1, 0.15)):
        held = [x[index] for x in states if abs(x[index]) == limit]
        assert len(held) >= 10
        assert max(abs(x[index]) for x in states) == limit

    unclipped = dict(parameters, vmax1=100.0, vmax2=100.0)
    assert not np.array_equal(levels, model.record(verilated, unclipped, amp, bin, dc, cycles))


def clip_run(folder, parameters, push, back, offset):
    executable = model.compile_model(folder, CLIP_SOURCES, top="model_clip_tb", simulator="icarus")
    params_path = os.path.join(folder, "params.txt")
    model.write_parameters(parameters, params_path)
    text = model.simulate(folder, executable, params_path, {"push": push, "return": back, "offset": offset})
    states, marks = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "state":
            states[int(words[1])] = (float(words[2]), float(words[3]))
        elif words and words[0] in ("turn", "reset"):
            marks[words[0]] = int(words[1])
        elif words and words[0] == "limits":
            marks["limits"] = (float(words[1]), float(words[2]))
    return states, marks


def test_saturated_integrators_hold_and_recover(tmp_path):
    # Under CALM int1 ramps by a1 times the offset each cycle and int2 integrates x1.
    parameters = dict(NOISELESS, vmax1=0.1, vmax2=0.3)
    offset = 20e-3
    states, marks = clip_run(tmp_path, parameters, 40, 60, offset)
    turn, reset = marks["turn"], marks["reset"]
    assert marks["limits"] == (0.1, 0.3)
    assert sorted(states) == list(range(1, reset + 2))
    x1 = {n: value[0] for n, value in states.items()}
    x2 = {n: value[1] for n, value in states.items()}

    # driven past the limit, each state stops there and is held
    for state, limit in ((x1, 0.1), (x2, 0.3)):
        assert max(state.values()) == limit
        assert min(state.values()) == -limit
        assert sum(1 for n in range(1, turn + 1) if state[n] == limit) >= 10

    # Both leave the limit in the first cycle that turns them back, so no
    # charge beyond the limit is kept.
    p = parameters
    p1, k1 = leak_and_step(p, 1)
    p2, k2 = leak_and_step(p, 2)
    assert x1[turn] == 0.1
    assert x1[turn + 1] == pytest.approx(p1 * 0.1 - k1 * p["a1"] * (offset + p["shift"]), abs=1e-12)
    leave = min(n for n in range(turn, reset) if x2[n] == 0.3 and x2[n + 1] < 0.3)
    assert all(x2[n] == 0.3 for n in range(turn, leave + 1))
    assert x1[leave] < 0
    assert x2[leave + 1] == pytest.approx(p2 * 0.3 + k2 * p["c2x"] * x1[leave], abs=1e-12)

    # one reset cycle clears both
    assert x1[reset] == -0.1 and x2[reset] == -0.3
    assert states[reset + 1] == (0.0, 0.0)


def test_ideal_sndr_at_minus_6_dbfs(verilated):
    # A 4-level second-order loop at OSR 64 gives 82.7 dB at -6 dBFS with plain
    # zeros at DC, and up to about 3.5 dB more with the resonator's optimised zeros.
    peak, results = model.sndr_sweep(verilated, NOISELESS, [-6.0], bin=19, cycles=4096)
    assert 80.0 < peak < 92.0
    assert math.isnan(results[0][2])


def test_sndr_point_sums_seeds_and_gives_scatter(verilated):
    value, scatter = model.sndr_point(verilated, model.IDEAL, -6.0, 19, 4096, seeds=(1, 2, 3))
    singles = [spectrum.sndr(model.record(verilated, model.IDEAL, model.FULL_SCALE * 10 ** (-6 / 20), 19, 0.0, 4096,
                                          seed), 19, 4096).sndr_db for seed in (1, 2, 3)]
    assert min(singles) - 0.5 < value < max(singles) + 0.5
    assert scatter == pytest.approx(np.std(singles, ddof=1) / math.sqrt(3))


def test_thermal_noise_sets_sndr_and_repeats(verilated):
    # 20 uV in band against a -6 dBFS sine alone would give 78.9 dB
    amp = model.FULL_SCALE * 10 ** (-6 / 20)
    first = model.record(verilated, model.IDEAL, amp, 19, cycles=4096, seed=5)
    again = model.record(verilated, model.IDEAL, amp, 19, cycles=4096, seed=5)
    other = model.record(verilated, model.IDEAL, amp, 19, cycles=4096, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert 74.0 < spectrum.sndr(first, 19, 4096).sndr_db < 80.5


def test_dc_weighted_mean(verilated):
    levels = model.record(verilated, NOISELESS, 0.0, 1, dc=0.25, cycles=4096)
    assert model.triangular_mean(levels) == pytest.approx(0.25, abs=1e-3 * model.FULL_SCALE)


def test_triangular_mean():
    assert model.triangular_mean([-1, 1, 1]) == pytest.approx(0.25)
    assert model.triangular_mean([1, -1 / 3, -1 / 3, 1]) == pytest.approx(0.5 / 9)
    with pytest.raises(RecordError):
        model.triangular_mean([1])
    with pytest.raises(RecordError):
        model.triangular_mean([1, 3])
    with pytest.raises(RecordError):
        model.triangular_mean(["1", "1"])


def cal_trials(folder, parameters, count=31):
    """Trials on the model and on a copy with DR5's patch: (offset, x2, cmp_mid, faulty x2, faulty cmp_mid)."""
    runs = []
    for name, model_source in (("healthy", CAL_TRIAL_SOURCES[0]),
                               ("faulty", model.patched_model(folder / "faulty", model.C2D_FOLLOWS_PATCH))):
        work = folder / name
        executable = model.compile_model(work, [model_source, CAL_TRIAL_SOURCES[1]], top="model_cal_trial_tb",
                                         simulator="icarus")
        params_path = os.path.join(work, "params.txt")
        model.write_parameters(parameters, params_path)
        text = model.simulate(work, executable, params_path, {"offsets": count, "first": -3e-3, "last": 3e-3})
        rows = [line.split()[1:] for line in text.splitlines() if line.startswith("trial ")]
        assert len(rows) == count
        runs.append(rows)
    return [(float(offset) + float(shift), float(x2_healthy), int(mid_healthy), float(faulty[2]), int(faulty[3]))
            for (offset, shift, x2_healthy, mid_healthy), faulty in zip(*runs)]


def test_c2d_patch_applies_to_a_copy_only(tmp_path):
    copy = model.patched_model(tmp_path, model.C2D_FOLLOWS_PATCH)
    with open(copy) as handle:
        assert "(c2x + c2d) * vos2 - c2d * vref * v2;" in handle.read()
    with open(CAL_TRIAL_SOURCES[0]) as handle:
        assert "(c2x + c2d) * vos2 - c2d * vref * v2;" not in handle.read()
    with open(model.C2D_FOLLOWS_PATCH) as handle:
        assert handle.readline().startswith("This is a deliberate test bug")


def test_c2d_following_quantizer_under_calm(tmp_path):
    trials = cal_trials(tmp_path, NOISELESS)
    positive = [row for row in trials if row[0] > 1e-5]
    negative = [row for row in trials if row[0] < -1e-5]
    assert len(positive) >= 10 and len(negative) >= 10

    # healthy: x2 grows with -vos1 and the middle comparator reads its sign
    for offset, x2, mid, _, _ in positive + negative:
        assert mid == (offset < 0)
        assert x2 / -offset == pytest.approx(377.6, rel=0.02)

    # faulty: int2 and the quantizer hold x2 near the thresholds, whatever vos1 is
    wrong = [row for row in positive if row[4] == 1] + [row for row in negative if row[4] == 0]
    assert len(wrong) >= 5
    assert max(abs(row[3]) for row in trials) < 0.3


@pytest.mark.parametrize("simulator", model.SIMULATORS)
def test_parameter_file_errors_stop_the_run(simulator, verilated, icarus):
    folder = verilated if simulator == "verilator" else icarus
    executable = model.compile_model(folder, simulator=simulator)
    plusargs = {"cycles": 256, "amp": 0.1, "bin": 3, "dc": 0.0, "dwa": 1, "out": folder / "levels.txt"}
    good = "".join(f"{name} {value!r}\n" for name, value in NOISELESS.items())
    cases = {
        "missing": "".join(line + "\n" for line in good.splitlines() if not line.startswith("vos2 ")),
        "unknown": good + "vos3 1e-3\n",
        "twice": good + "vos2 1e-3\n",
        "garbled": good.replace("vos2 0.0", "vos2 zero"),
        "glued": good.replace("vos2 0.0", "vos2 0.0V"),
        "trailing": good.replace("vos2 0.0", "vos2 0.0 V"),
        "name alone": good + "vos3\n",
        "noise without seed": good.replace("noise_rms 0.0", "noise_rms 2e-05"),
    }
    for name, text in cases.items():
        path = folder / f"{name.replace(' ', '_')}.txt"
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.simulate(folder, executable, path, plusargs)

    # comments, blank lines, tabs and DOS line ends are read
    commented = folder / "commented.txt"
    text = "# ideal loop\n\n" + good.replace("vos2 0.0", "vos2\t0.0   # OTA2").replace("vref 0.5\n", "vref 0.5\r\n")
    commented.write_text(text)
    model.simulate(folder, executable, commented, plusargs)
    model.read_levels(folder / "levels.txt", 256)


def test_garbled_level_records_raise(tmp_path):
    path = tmp_path / "levels.txt"
    for text in ("1\n-1\n3\n", "1\n-1\n3\n-3\n-3\n", "1\n-1\nx\n-3\n", "1\n-1\n2\n-3\n", "1\n-1\n\n-3\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            model.read_levels(path, 4)
    path.write_text("1\n-1\n3\n-3\n")
    assert list(model.read_levels(path, 4)) == pytest.approx([1 / 3, -1 / 3, 1, -1])


@pytest.mark.parametrize("simulator", model.SIMULATORS)
def test_missing_plusarg_stops_the_run(simulator, verilated, icarus):
    folder = verilated if simulator == "verilator" else icarus
    executable = model.compile_model(folder, simulator=simulator)
    params_path = folder / "params.txt"
    model.write_parameters(NOISELESS, params_path)
    with pytest.raises(model.ModelError):
        model.simulate(folder, executable, params_path, {"cycles": 256, "amp": 0.1, "bin": 3, "dc": 0.0})
    with pytest.raises(model.ModelError):
        model.simulate(folder, executable, params_path,
                       {"cycles": 256, "amp": 0.1, "bin": 3, "dc": 0.0, "out": folder / "levels.txt"})


def test_icarus_and_verilator_give_the_same_record(verilated, icarus):
    # noise, mismatched units in both modes, slewing and clipping
    mismatched = dict(model.IDEAL, gain1=300.0, fu1=4e6, sr1=0.4e6, cu1_1=1.0004, cu1_3=0.9993, cu2_2=1.002,
                      vos1_mid=0.3e-3, vos2=-0.2e-3)
    clipping = dict(NOISELESS, vmax1=0.12, vmax2=0.15)
    runs = [(model.IDEAL, model.FULL_SCALE * 10 ** (-3 / 20), 37, 0.0, 4, True),
            (mismatched, 0.1 * math.pi, 11, 0.01, 9, True),
            (mismatched, 0.1 * math.pi, 11, 0.01, 9, False),
            (clipping, 0.4, 5, 0.15, 1, True)]
    for parameters, amp, bin, dc, seed, dwa in runs:
        levels = {folder: model.record(folder, parameters, amp, bin, dc, 4096, seed, dwa,
                                       simulator="verilator" if folder == verilated else "icarus")
                  for folder in (verilated, icarus)}
        assert np.array_equal(levels[verilated], levels[icarus])


def noise_draws(folder, seed, count):
    executable = model.compile_model(folder, NOISE_SOURCES, top="model_noise_tb", simulator="icarus")
    params_path = os.path.join(folder, "params.txt")
    model.write_parameters(model.IDEAL, params_path)
    text = model.simulate(folder, executable, params_path, {"seed": seed, "draws": count})
    return np.array([float(line.split()[1]) for line in text.splitlines() if line.startswith("draw ")])


def test_noise_draws_are_normal_and_follow_the_seed(tmp_path):
    draws = noise_draws(tmp_path, 1, 20000)
    assert draws.size == 20000
    assert abs(np.mean(draws)) < 0.03
    assert np.std(draws) == pytest.approx(1.0, abs=0.02)
    assert np.mean(draws ** 4) / np.var(draws) ** 2 == pytest.approx(3.0, abs=0.15)
    assert np.mean(np.abs(draws) > 2.5) == pytest.approx(0.0124, abs=0.003)

    assert np.array_equal(noise_draws(tmp_path, 1, 100), draws[:100])
    assert not np.any(noise_draws(tmp_path, 2, 100) == draws[:100])
