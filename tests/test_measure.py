import numpy as np
import pytest

from sprowl import measure
from sprowl.measure import MeasureError

SLOW = 100.0      # V/s, 0.1 V/ms
FAST = 1e4        # V/s, 10 V/ms


def ramp(rate, final, stop, step):
    time = np.arange(0.0, stop, step)
    return time, np.minimum(rate * time, final)


def clean_release(rate, final, threshold, stop, step, rise=1e-6):
    """pg low until the supply reaches threshold, then a linear rise over `rise` to vdd."""
    time, vdd = ramp(rate, final, stop, step)
    start = threshold / rate
    share = np.clip((time - start) / rise, 0.0, 1.0)
    return time, vdd, share * vdd


def test_threshold_of_clean_release():
    time, vdd, pg = clean_release(SLOW, 1.8, 1.3, 20e-3, 1e-6)
    t, supply = measure.release(time, vdd, pg)
    assert supply == pytest.approx(1.3, abs=1e-3)
    assert t == pytest.approx(13e-3, abs=2e-6)
    assert len(measure.transitions(time, vdd, pg)) == 1
    assert measure.early_output(time, vdd, pg, 1.3) < 1e-3


def test_threshold_on_fast_ramp():
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.4e-3, 0.1e-6, rise=0.2e-6)
    assert measure.release(time, vdd, pg)[1] == pytest.approx(1.6, abs=3e-3)


def test_falling_output_is_no_release():
    time, vdd, pg = clean_release(SLOW, 1.8, 1.3, 20e-3, 1e-6)
    falling = vdd - pg
    assert measure.release(time, vdd, falling) is None


def test_chatter_at_0v9_counts_three():
    time, vdd = ramp(SLOW, 1.95, 21e-3, 1e-6)
    pg = np.where(vdd >= 0.9, vdd, 0.0)
    glitch = (vdd >= 0.95) & (vdd < 1.0)
    pg[glitch] = 0.0
    edges = measure.transitions(time, vdd, pg)
    assert [direction for _, direction in edges] == [1, -1, 1]
    assert np.interp(edges[0][0], time, vdd) == pytest.approx(0.9, abs=2e-3)


def test_pg_60mv_at_vdd_80mv_counts_nothing():
    time = np.linspace(0.0, 10e-3, 1001)
    vdd = np.full_like(time, 0.08)
    pg = np.full_like(time, 0.06)
    assert measure.transitions(time, vdd, pg) == []


def test_early_release_of_code0_at_0v80():
    time, vdd, pg = clean_release(SLOW, 1.8, 0.80, 20e-3, 1e-6)
    early = measure.early_output(time, vdd, pg, 0.9)
    assert 0.79 < early < 0.85


def test_half_open_output_before_late_release():
    # code 7 released at 1.66 V, within 6 %, but pg sits at 0.5 V from 1.55 V on
    time, vdd, pg = clean_release(SLOW, 1.8, 1.66, 20e-3, 1e-6)
    pg[(vdd >= 1.55) & (vdd < 1.66)] = 0.5
    assert measure.early_output(time, vdd, pg, 1.6) == pytest.approx(0.5)


def test_sag_after_release_is_counted():
    time, vdd, pg = clean_release(SLOW, 1.8, 1.3, 20e-3, 1e-6)
    sag = (vdd > 1.4) & (vdd < 1.45)
    pg[sag] = 0.35 * vdd[sag]
    assert len(measure.transitions(time, vdd, pg)) == 3


def test_code_figures_and_summary():
    nominals = [0.9 + 0.1 * code for code in range(8)]
    figures = []
    for nominal in nominals:
        time, vdd, pg = clean_release(SLOW, 1.8, nominal * 1.01, 19e-3, 2e-6)
        figures.append(measure.code_figures(time, vdd, pg, nominal))
    result = measure.summary(figures, nominals)
    assert result["codes_released"] == 8
    assert result["worst_error_pct"] == pytest.approx(1.0, abs=0.05)
    assert result["step_min_mv"] == pytest.approx(101.0, abs=0.5)
    assert result["step_max_mv"] == pytest.approx(101.0, abs=0.5)
    assert result["transitions_min"] == 1
    assert result["transitions_max"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_both_orders(order):
    nominals = [0.9, 1.0, 1.1]
    figures = [
        {"threshold": 0.95, "early": 0.02, "edges": 1},
        {"threshold": 1.0, "early": 0.09, "edges": 0 if order > 0 else 3},
        {"threshold": 1.12, "early": 0.01, "edges": 3 if order > 0 else 0},
    ]
    result = measure.summary(figures[::order], nominals[::order])
    assert result["worst_error_pct"] == pytest.approx(100 * 0.05 / 0.9)
    assert result["pg_early_max_mv"] == pytest.approx(90.0)
    assert result["transitions_min"] == 0
    assert result["transitions_max"] == 3
    assert result["codes_released"] == 1
    if order > 0:
        assert result["step_min_mv"] == pytest.approx(50.0)
        assert result["step_max_mv"] == pytest.approx(120.0)
    else:
        assert result["step_min_mv"] == pytest.approx(-120.0)
        assert result["step_max_mv"] == pytest.approx(-50.0)


def test_summary_without_release_has_no_threshold_figures():
    figures = [{"threshold": None, "early": 0.0, "edges": 0}, {"threshold": 1.0, "early": 0.0, "edges": 1}]
    result = measure.summary(figures, [0.9, 1.0])
    assert result["codes_released"] == 1
    assert "worst_error_pct" not in result
    assert "step_min_mv" not in result


def test_out_of_window_release_is_not_counted():
    figures = [{"threshold": 0.97, "early": 0.0, "edges": 1}]
    assert measure.summary(figures, [0.9])["codes_released"] == 0


def test_value_at_supply_and_share():
    time, vdd = ramp(FAST, 1.8, 0.2e-3, 1e-7)
    signal = 0.4 * vdd
    value = measure.value_at_supply(time, vdd, signal, 0.846)
    assert value == pytest.approx(0.3384, abs=1e-4)
    assert measure.settled_share(value, 0.3384) == pytest.approx(100.0, abs=0.05)
    with pytest.raises(MeasureError):
        measure.value_at_supply(time, vdd, signal, 2.0)
    with pytest.raises(MeasureError):
        measure.settled_share(0.3, 0.0)


def test_average_known_answer():
    time = np.linspace(0.0, 1.0, 101)
    current = 2e-9 * time
    assert measure.average(time, current, 0.2, 0.6) == pytest.approx(0.8e-9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.average(time, current, 0.5, 1.5)


def test_bad_waveforms_fail():
    time = np.array([0.0, 1.0, 0.5])
    with pytest.raises(MeasureError):
        measure.transitions(time, time, time)
    with pytest.raises(MeasureError):
        measure.release(np.array([0.0, 1.0]), np.array([1.0, np.nan]), np.array([0.0, 1.0]))
    with pytest.raises(MeasureError):
        measure.early_output(np.array([0.0, 1.0]), np.array([1.0, 1.0]), np.array([0.0]), 1.0)


def test_read_table(tmp_path):
    good = tmp_path / "wave.txt"
    good.write_text(" time v(vdd) v(x0.pg)\n 0.0 0.0 0.0\n 1e-3 0.1 0.0\n")
    table = measure.read_table(good, ["time", "v(vdd)", "v(x0.pg)"])
    assert table["v(vdd)"][1] == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        measure.read_table(good, ["v(x1.pg)"])
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(vdd)\n 0.0 0.0\n 1e-3 zero\n")
    with pytest.raises(MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(vdd)\n 0.0 0.0\n 1e-3\n")
    with pytest.raises(MeasureError):
        measure.read_table(short)
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(vdd)\n")
    with pytest.raises(MeasureError):
        measure.read_table(empty)
    nan = tmp_path / "nan.txt"
    nan.write_text(" time v(vdd)\n 0.0 nan\n 1e-3 0.1\n")
    with pytest.raises(MeasureError):
        measure.read_table(nan)
