import math

import numpy as np
import pytest

from model import terms, threshold
from model.threshold import ModelError
from sprowl.measure import MeasureError


# equations

def test_share_of_code_4():
    assert threshold.share(0.5, 4) == pytest.approx(0.5 * 13 / 18, abs=1e-12)


def test_ideal_terms_give_nominal_thresholds():
    for code in threshold.CODES:
        assert threshold.threshold(3.6, 0.5, code, 0.0, 0.0) == pytest.approx(0.9 + 0.1 * code, abs=1e-12)


def test_each_term_counts_d_times_with_its_own_sign():
    base = threshold.threshold(3.6, 0.5, 4, 0.0, 0.0)
    assert threshold.threshold(3.6, 0.5, 4, 1e-3, 0.0) - base == pytest.approx(3.6e-3, abs=1e-12)
    assert threshold.threshold(3.6, 0.5, 4, 0.0, -1e-3) - base == pytest.approx(-3.6e-3, abs=1e-12)
    assert threshold.threshold(3.6, 0.501, 4, 0.0, 0.0) - base == pytest.approx(3.6e-3 * 13 / 18, abs=1e-12)


def test_solve_with_constant_terms():
    found = threshold.solve(2, lambda s: 3.6, lambda s: 0.5, lambda s: -2e-3, 0.8e-3)
    assert found == pytest.approx(3.6 * (0.5 * 11 / 18 - 2e-3 + 0.8e-3), abs=1e-9)


def test_solve_takes_terms_at_the_threshold():
    ratio = lambda s: 3.6 * (1 + 0.01 * (s - 1.0))
    copier = lambda s: 1e-3 * (s - 1.0)
    found = threshold.solve(6, ratio, lambda s: 0.5, copier, 0.0)
    assert found == pytest.approx(threshold.threshold(ratio(found), 0.5, 6, copier(found), 0.0), abs=1e-6)
    assert found != pytest.approx(1.5, abs=1e-3)


def test_solve_fails_on_a_term_that_is_not_finite():
    with pytest.raises(ModelError):
        threshold.solve(0, lambda s: math.nan, lambda s: 0.5, lambda s: 0.0, 0.0)


# noise

def white(density=1e-6, gain=10.0):
    frequency = 10 ** (np.arange(0, 141) / 20.0)
    return frequency, np.full_like(frequency, gain * density), np.full_like(frequency, density)


def test_band_rms_of_white_noise():
    frequency, _, density = white()
    assert threshold.band_rms(frequency, density, 100.0, 10100.0) == pytest.approx(1e-4, rel=1e-9)


def test_band_rms_grows_with_the_band():
    frequency, _, density = white()
    assert threshold.band_rms(frequency, density, 10.0, 1e6) > threshold.band_rms(frequency, density, 1e3, 1e6)


def test_band_outside_the_spectrum_fails():
    frequency, _, density = white()
    with pytest.raises(ModelError):
        threshold.band_rms(frequency, density, 0.5, 1e3)
    with pytest.raises(ModelError):
        threshold.band_rms(frequency, density, 1e3, 1e8)
    with pytest.raises(ModelError):
        threshold.band_rms(frequency, density, 1e4, 1e3)


def test_negative_or_garbled_density_fails():
    frequency, _, density = white()
    density[5] = -1e-6
    with pytest.raises(ModelError):
        threshold.band_rms(frequency, density, 10.0, 1e3)
    density[5] = math.nan
    with pytest.raises(ModelError):
        threshold.band_rms(frequency, density, 10.0, 1e3)


def test_noise_band_starts_at_the_ramp_time():
    low, high = threshold.noise_band(1.25)
    assert low == pytest.approx(80.0)
    assert high == pytest.approx(10e6)


def test_input_noise_divides_by_the_gain():
    frequency, output, density = white(gain=10.0)
    low, high = threshold.noise_band(1.3)
    assert threshold.input_noise(frequency, output, density, 1.3) == pytest.approx(
        1e-6 * math.sqrt(high - low), rel=1e-9)


def test_input_noise_without_gain_fails():
    frequency, output, density = white()
    with pytest.raises(ModelError):
        threshold.input_noise(frequency, output, np.zeros_like(density), 1.3)


# comparator trip on a ramp

def ramp(trip_offset, level=13 / 36, edges=1):
    time = np.arange(0, 17.5e-3 + 0.5e-6, 1e-6)
    supply = 100.0 * time
    vdiv = supply * 5 / 18
    vsel = np.full_like(time, level)
    out1 = np.where(vdiv - vsel > trip_offset, supply, 0.0)
    if edges == 2:
        out1[(supply > 1.5) & (supply < 1.55)] = 0.0
    return time, supply, vdiv, vsel, out1


def test_trip_and_offset_on_a_ramp():
    level, offset = terms.comparator_trip(*ramp(0.8e-3))
    assert offset == pytest.approx(0.8e-3, abs=0.05e-3)
    assert level == pytest.approx(3.6 * (13 / 36 + 0.8e-3), abs=0.2e-3)


def test_trip_below_the_copy_gives_a_negative_offset():
    level, offset = terms.comparator_trip(*ramp(-1.5e-3))
    assert offset == pytest.approx(-1.5e-3, abs=0.05e-3)
    assert level == pytest.approx(3.6 * (13 / 36 - 1.5e-3), abs=0.2e-3)


def test_a_second_edge_fails():
    with pytest.raises(ModelError):
        terms.comparator_trip(*ramp(0.8e-3, edges=2))


def test_no_trip_fails():
    with pytest.raises((ModelError, MeasureError)):
        terms.comparator_trip(*ramp(1.0))


def test_output_high_from_the_start_fails():
    time, supply, vdiv, vsel, _ = ramp(0.0)
    with pytest.raises((ModelError, MeasureError)):
        terms.comparator_trip(time, supply, vdiv, vsel, supply.copy())


def test_divider_ratio_on_a_ramp():
    time, supply, vdiv, _, _ = ramp(0.0)
    ratio = terms.divider_ratio(time, supply, vdiv * 1.001)
    assert ratio(1.3) == pytest.approx(3.6 / 1.001, rel=1e-9)
    with pytest.raises(MeasureError):
        ratio(1.8)


def test_copier_error_against_the_reference_share():
    time = np.arange(0, 17.5e-3 + 0.5e-6, 10e-6)
    supply = 100.0 * time
    v2 = terms.Ramp(time, supply, np.full_like(time, 0.501))
    high = terms.CopierError(time, supply, np.full_like(time, 0.501 * 13 / 18 + 2e-3), v2, 4)
    low = terms.CopierError(time, supply, np.full_like(time, 0.501 * 13 / 18 - 2e-3), v2, 4)
    assert high(1.3) == pytest.approx(2e-3, abs=1e-12)
    assert low(1.3) == pytest.approx(-2e-3, abs=1e-12)
