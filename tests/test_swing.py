import math

import numpy as np
import pytest

from kawmod import modelparams
from kawmod.loopbench import BenchError


def tanh_stage(limit, gain, points=3000, sign=1):
    """An output stage x = limit * tanh(gain * v / limit), swept from zero one way."""
    difference = sign * np.linspace(0, 3 * limit / gain, points)
    return limit * np.tanh(gain * difference / limit), difference


def test_swing_ends_where_the_gain_is_a_tenth():
    # the incremental gain is gain * (1 - tanh^2), a tenth where tanh = sqrt(0.9)
    for sign in (1, -1):
        output, difference = tanh_stage(0.6, 5000, sign=sign)
        assert modelparams.swing_limit(output, difference) == pytest.approx(0.6 * math.sqrt(0.9), rel=1e-3)
        assert modelparams.swing_limit(output, difference, fraction=0.5) == pytest.approx(0.6 * math.sqrt(0.5),
                                                                                          rel=1e-3)


def test_swing_sweeps_that_cannot_give_a_limit_raise():
    output, difference = tanh_stage(0.6, 5000)
    with pytest.raises(BenchError):
        modelparams.swing_limit(output[:200], difference[:200])
    with pytest.raises(BenchError):
        modelparams.swing_limit(output[:4], difference[:4])
    with pytest.raises(BenchError):
        modelparams.swing_limit(difference * 2, difference)
    broken = output.copy()
    broken[50] = math.nan
    with pytest.raises(BenchError):
        modelparams.swing_limit(broken, difference)
