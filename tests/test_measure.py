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
    # code 7 released at 1.66 V, within 6 %, but pg sits at 0.5 V from 1.45 V on
    time, vdd, pg = clean_release(SLOW, 1.8, 1.66, 20e-3, 1e-6)
    pg[(vdd >= 1.45) & (vdd < 1.66)] = 0.5
    assert measure.early_output(time, vdd, pg, 1.6) == pytest.approx(0.5)


def test_half_open_output_that_drops_before_late_release():
    # pg at 0.5 V from 1.55 to 1.60 V, low again, then released at 1.66 V
    time, vdd, pg = clean_release(SLOW, 1.8, 1.66, 20e-3, 1e-6)
    pg[(vdd >= 1.55) & (vdd < 1.60)] = 0.5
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


# Release must settle above 0.9 vdd(t)

@pytest.mark.parametrize("rate, stop, step", [(SLOW, 20e-3, 1e-6), (FAST, 0.4e-3, 0.1e-6)])
def test_pg_stuck_at_three_quarters_is_no_release(rate, stop, step):
    time, vdd, pg = clean_release(rate, 1.8, 1.3, stop, step)
    pg *= 0.75
    assert measure.release(time, vdd, pg) is None
    assert measure.transitions(time, vdd, pg) == []
    figure = measure.code_figures(time, vdd, pg, 1.3)
    assert figure["threshold"] is None
    assert figure["edges"] == 0
    result = measure.summary([figure], [1.3])
    assert result["codes_released"] == 0
    assert result["transitions_min"] == 0
    assert "worst_error_pct" not in result


@pytest.mark.parametrize("share, released", [(0.89, False), (0.91, True)])
def test_settling_limit_is_nine_tenths(share, released):
    time, vdd, pg = clean_release(FAST, 1.8, 1.3, 0.4e-3, 0.1e-6)
    pg *= share
    found = measure.release(time, vdd, pg)
    assert (found is not None) == released
    assert len(measure.transitions(time, vdd, pg)) == int(released)
    if released:
        # the 1 us rise spans 10 mV of supply
        assert found[1] == pytest.approx(1.3 + 0.01 * 0.5 / share, abs=1e-3)


def test_release_that_sags_and_stays_is_no_release():
    time, vdd, pg = clean_release(SLOW, 1.8, 1.3, 20e-3, 1e-6)
    pg[vdd > 1.5] *= 0.85
    assert measure.release(time, vdd, pg) is None
    assert [direction for _, direction in measure.transitions(time, vdd, pg)] == [1, -1]


# Early window ends where the final edge begins

def settled_bump(supply, level, rate=FAST):
    """pg bumps to 0.5 V for 1 us at `supply`, rests at `level` for 1 us, then rises to vdd."""
    time, vdd = ramp(rate, 1.95, 0.4e-3, 0.1e-6)
    start = int(np.nonzero(vdd >= supply)[0][0])
    pg = np.zeros_like(vdd)
    pg[start:start + 10] = 0.5
    pg[start + 10:start + 20] = level
    pg[start + 20:] = vdd[start + 20:]
    return time, vdd, pg, start


@pytest.mark.parametrize("supply, level, low", [
    (1.6, 0.15, True),     # 0.1 vdd(t) = 0.16 V is the higher limit
    (1.6, 0.17, False),
    (0.9, 0.095, True),    # 100 mV is the higher limit
    (0.9, 0.105, False),
])
def test_edge_start_low_limit(supply, level, low):
    # a bump that returns to the low band lies before the final edge, one that does not is part of it
    time, vdd, pg, start = settled_bump(supply, level)
    found = measure.release(time, vdd, pg)
    assert measure.edge_start(time, vdd, pg, found[0]) == time[start + 19 if low else start - 1]
    early = measure.early_output(time, vdd, pg, supply + 0.01)
    assert early == pytest.approx(0.5 if low else 0.0)


def test_edge_start_at_foot_of_fast_edge():
    # pg rises over 1 us, sampled every 10 ns; the last sample in the low band is at about 0.16 V
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.3e-3, 0.01e-6)
    pg += 1e-6 * (-1.0) ** np.arange(len(time))
    found = measure.release(time, vdd, pg)
    start = measure.edge_start(time, vdd, pg, found[0])
    assert np.interp(start, time, vdd) == pytest.approx(1.6, abs=2e-4)
    assert measure.early_output(time, vdd, pg, 1.6) < 1e-3


def test_edge_start_needs_a_low_sample():
    time, vdd = ramp(FAST, 1.8, 0.2e-3, 0.1e-6)
    with pytest.raises(MeasureError):
        measure.edge_start(time, vdd, np.full_like(vdd, 0.5), 0.1e-3)


def test_bump_just_before_release_on_fast_ramp():
    # 0.5 V for 1 us at 1.55 V, 5 us before a release at 1.60 V: below the edge limits
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.4e-3, 0.1e-6, rise=0.2e-6)
    pg[(vdd >= 1.55) & (vdd < 1.56)] = 0.5
    assert len(measure.transitions(time, vdd, pg)) == 1
    assert measure.early_output(time, vdd, pg, 1.6) == pytest.approx(0.5)


def test_chatter_just_before_release_on_fast_ramp():
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.4e-3, 0.1e-6, rise=0.2e-6)
    chatter = (vdd >= 1.55) & (vdd < 1.56)
    pg[chatter] = vdd[chatter]
    assert len(measure.transitions(time, vdd, pg)) == 3
    assert measure.early_output(time, vdd, pg, 1.6) == pytest.approx(1.56, abs=2e-3)


def test_swing_after_release_on_fast_ramp():
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.4e-3, 0.1e-6, rise=0.2e-6)
    swing = (vdd >= 1.70) & (vdd < 1.71)
    pg[swing] = 0.85 * vdd[swing]
    assert [direction for _, direction in measure.transitions(time, vdd, pg)] == [1, -1, 1]
    assert measure.release(time, vdd, pg)[1] == pytest.approx(1.6, abs=3e-3)
    assert measure.early_output(time, vdd, pg, 1.6) < 1e-3
    figure = measure.code_figures(time, vdd, pg, 1.6)
    assert measure.summary([figure], [1.6])["codes_released"] == 0


def test_clean_fast_release_has_no_early_output():
    time, vdd, pg = clean_release(FAST, 1.95, 1.6, 0.4e-3, 0.1e-6, rise=0.2e-6)
    assert measure.early_output(time, vdd, pg, 1.6) < 1e-3


# Stop time, dc sweeps, first rise, ramp rate

def test_read_table_stop(tmp_path):
    path = tmp_path / "wave.txt"

    def table(last):
        path.write_text(f" time v(vdd)\n 0.0 0.0\n 1e-3 0.1\n {last:.10e} 0.2\n")
        return path

    assert measure.read_table(table(2e-3), stop=2e-3, step=1e-5)["time"][-1] == pytest.approx(2e-3)
    measure.read_table(table(2e-3 - 1e-5), stop=2e-3, step=1e-5)
    with pytest.raises(MeasureError, match="ends at"):
        measure.read_table(table(2e-3 - 1.5e-5), stop=2e-3, step=1e-5)
    with pytest.raises(MeasureError):
        measure.read_table(table(2e-3), stop=2e-3)


def test_read_table_stop_of_dc_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(vdd0)\n 0.80 0.80\n 1.00 1.00\n 1.58 1.58\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v-sweep"], stop=1.60, step=0.01)
    path.write_text(" v-sweep v(vdd0)\n 0.80 0.80\n 1.00 1.00\n 1.60 1.60\n")
    assert measure.read_table(path, ["v-sweep"], stop=1.60, step=0.01)["v(vdd0)"][-1] == 1.60


def test_dc_value():
    supply = np.array([0.60, 0.70, 0.80, 0.90, 1.00])
    signal = 0.1 + 0.2 * supply
    assert measure.dc_value(supply, signal, 0.846) == pytest.approx(0.2692)
    with pytest.raises(MeasureError):
        measure.dc_value(supply, signal, 1.05)
    with pytest.raises(MeasureError):
        measure.dc_value(supply[::-1], signal[::-1], 0.846)
    with pytest.raises(MeasureError):
        measure.dc_value(supply, np.append(signal[:-1], np.nan), 0.846)


def test_first_rise():
    time, vdd = ramp(FAST, 1.8, 0.2e-3, 0.1e-6)
    out = np.where((vdd >= 0.75) & (vdd < 1.0) | (vdd >= 1.2), vdd, 0.0)
    out[0] = 1e-27          # ngspice round-off above a 1e-30 V supply at t = 0
    vdd[0] = 1e-30
    t, supply = measure.first_rise(time, vdd, out)
    assert supply == pytest.approx(0.75, abs=1e-3)
    assert t == pytest.approx(75e-6, abs=0.2e-6)
    with pytest.raises(MeasureError):
        measure.first_rise(time, vdd, np.zeros_like(vdd))
    with pytest.raises(MeasureError):
        measure.first_rise(time, vdd, np.where(vdd > 0.25, vdd, 0.0))


def test_ramp_rate():
    time, vdd = ramp(FAST, 1.8, 0.2e-3, 0.1e-6)
    assert measure.ramp_rate(time, vdd) == pytest.approx(FAST, rel=1e-3)
    time, vdd = ramp(SLOW, 1.8, 20e-3, 2e-6)
    assert measure.ramp_rate(time, vdd) == pytest.approx(SLOW, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.ramp_rate(time, np.full_like(time, 0.5))
