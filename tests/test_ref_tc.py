import pytest


def figures(ref_tc, v2_of_temp, supply_values=None, op_temp=27):
    """A ref_dc result with v2(T) in mV and v2 at the six supplies."""
    found = {f"v2_t{t}": v2_of_temp(t) for t in ref_tc.TEMPS}
    supply_values = supply_values or {s: 500.0 for s in ref_tc.SUPPLIES}
    found.update({ref_tc.supply_figure(s): v for s, v in supply_values.items()})
    found["v2_mv"] = ref_tc.at_temperature(list(ref_tc.TEMPS), [v2_of_temp(t) for t in ref_tc.TEMPS], op_temp)
    found["core_na"] = 1.0
    return found


def test_box_drift_known_answer(script):
    ref_tc = script("ref_tc")
    temps = list(ref_tc.TEMPS)
    bowed = [500.0 + 1e-3 * (t - 35.0) ** 2 for t in temps]
    assert ref_tc.box_drift_mv_per_c(temps, bowed) == pytest.approx(1e-3 * 35.0 ** 2 / 70.0)
    falling = [500.0 - 0.05 * t for t in temps]
    rising = [500.0 + 0.05 * t for t in temps]
    assert ref_tc.box_drift_mv_per_c(temps, falling) == pytest.approx(0.05)
    assert ref_tc.box_drift_mv_per_c(temps, rising) == pytest.approx(0.05)
    assert ref_tc.box_drift_mv_per_c(temps[::-1], falling[::-1]) == pytest.approx(0.05)


def test_box_drift_bad_input_fails(script):
    ref_tc = script("ref_tc")
    with pytest.raises(ref_tc.SweepError):
        ref_tc.box_drift_mv_per_c([0, 70], [500.0])
    with pytest.raises(ref_tc.SweepError):
        ref_tc.box_drift_mv_per_c([27, 27], [500.0, 501.0])


def test_line_error_picks_the_worst_supply_in_both_orders(script):
    ref_tc = script("ref_tc")
    low_end = {0.75: 499.0, 0.846: 499.8, 0.9: 499.9, 1.3: 500.0, 1.8: 500.0, 1.95: 500.2}
    error, worst = ref_tc.line_error_pct(low_end)
    assert (error, worst) == (pytest.approx(0.2), 0.75)
    high_end = {0.75: 499.9, 0.846: 499.9, 0.9: 500.0, 1.3: 500.0, 1.8: 500.0, 1.95: 501.5}
    error, worst = ref_tc.line_error_pct(high_end)
    assert (error, worst) == (pytest.approx(0.3), 1.95)


def test_line_error_counts_either_sign(script):
    ref_tc = script("ref_tc")
    above = {0.75: 502.5, 1.8: 500.0}
    below = {0.75: 497.5, 1.8: 500.0}
    assert ref_tc.line_error_pct(above)[0] == pytest.approx(0.5)
    assert ref_tc.line_error_pct(below)[0] == pytest.approx(0.5)


def test_missing_input_fails(script):
    ref_tc = script("ref_tc")
    found = figures(ref_tc, lambda t: 500.0)
    del found["v2_t35"]
    with pytest.raises(ref_tc.SweepError):
        ref_tc.temperature_curve(found)
    found = figures(ref_tc, lambda t: 500.0)
    del found["v2_0v846_mv"]
    with pytest.raises(ref_tc.SweepError):
        ref_tc.line(found)
    with pytest.raises(ref_tc.SweepError):
        ref_tc.line_error_pct({0.75: 500.0, 0.9: 500.1})
    found = figures(ref_tc, lambda t: 500.0)
    del found["core_na"]
    with pytest.raises(ref_tc.SweepError):
        ref_tc.check_case("tt", 27, found)


def test_temperature_outside_the_sweep_fails(script):
    ref_tc = script("ref_tc")
    with pytest.raises(ref_tc.SweepError):
        ref_tc.at_temperature([0, 5, 10], [1.0, 2.0, 3.0], 12)
    assert ref_tc.at_temperature([0, 5, 10], [1.0, 2.0, 4.0], 7) == pytest.approx(2.8)


def test_operating_point_off_the_curve_fails(script):
    ref_tc = script("ref_tc")
    slope = lambda t: 499.0 + 0.04 * t
    assert ref_tc.check_case("ss", 0, figures(ref_tc, slope, op_temp=0)) is None
    # an operating point taken at 27 C although the corner asked for 0 C
    with pytest.raises(ref_tc.SweepError):
        ref_tc.check_case("ss", 0, figures(ref_tc, slope, op_temp=27))


def test_report_spread_names_the_lowest_and_highest_point(script):
    ref_tc = script("ref_tc")
    results = {("tt", 27): figures(ref_tc, lambda t: 500.0),
               ("ss", 0): figures(ref_tc, lambda t: 498.0 + 0.02 * t, op_temp=0),
               ("ff", 70): figures(ref_tc, lambda t: 501.0 - 0.01 * t, op_temp=70)}
    text = ref_tc.report(results)
    assert "498.00 mV (ss, 0 C) to 501.00 mV (ff, 0 C), 3.00 mV" in text
    results[("ss", 0)] = figures(ref_tc, lambda t: 502.0 - 0.02 * t, op_temp=0)
    results[("ff", 70)] = figures(ref_tc, lambda t: 499.0 + 0.01 * t, op_temp=70)
    text = ref_tc.report(results)
    assert "499.00 mV (ff, 0 C) to 502.00 mV (ss, 0 C), 3.00 mV" in text
    assert "| ss | 502.00 | 501.46 | 500.60 | 0.0200 |" in text


def test_run_without_the_kit_fails(script, monkeypatch, capsys):
    ref_tc = script("ref_tc")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ref_tc.main() == 1
    assert "PDK_ROOT" in capsys.readouterr().err
