import numpy as np
import pytest


def test_box_drift_known_answer(script):
    ref_tc = script("ref_tc")
    temp = np.arange(0.0, 70.1, 5.0)
    bowed = 0.3375 + 1e-6 * (temp - 35.0) ** 2
    assert ref_tc.box_drift_mv_per_c(temp, bowed) == pytest.approx(1e3 * 1e-6 * 35.0 ** 2 / 70.0)
    falling = 0.3375 - 50e-6 * temp
    assert ref_tc.box_drift_mv_per_c(temp, falling) == pytest.approx(0.05)
    assert ref_tc.box_drift_mv_per_c(temp[::-1], falling[::-1]) == pytest.approx(0.05)
