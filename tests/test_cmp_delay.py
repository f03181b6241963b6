import pytest


def test_cmp_delay_row_known_answer(script):
    cmp_delay = script("cmp_delay")
    ramp = {"trip_vdd_v": 1.3034, "trip_input_mv": 1.25, "rising_edges": 1.0}
    dc = {"trip_up_code4_mv": 0.75, "trip_down_code4_mv": -1.5, "hysteresis_code4_mv": 2.25}
    line = cmp_delay.row("ss", 0, ramp, dc)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["ss", "0", "1.3034", "+1.250", "+4.50", "+0.750", "+0.500", "2.250"]


def test_cmp_delay_late_and_early_trips_keep_their_sign(script):
    cmp_delay = script("cmp_delay")
    dc = {"trip_up_code4_mv": 0.5, "trip_down_code4_mv": -0.5, "hysteresis_code4_mv": 1.0}
    early = cmp_delay.row("tt", 27, {"trip_vdd_v": 1.29, "trip_input_mv": -2.0, "rising_edges": 1.0}, dc)
    late = cmp_delay.row("tt", 27, {"trip_vdd_v": 1.31, "trip_input_mv": 2.0, "rising_edges": 1.0}, dc)
    assert "| -2.000 | -7.20 |" in early and "| -2.500 |" in early
    assert "| +2.000 | +7.20 |" in late and "| +1.500 |" in late


def test_cmp_delay_second_edge_fails(script):
    cmp_delay = script("cmp_delay")
    dc = {"trip_up_code4_mv": 0.5, "trip_down_code4_mv": -0.5, "hysteresis_code4_mv": 1.0}
    with pytest.raises(RuntimeError):
        cmp_delay.row("tt", 27, {"trip_vdd_v": 1.3, "trip_input_mv": 1.0, "rising_edges": 2.0}, dc)


def test_cmp_delay_missing_figure_fails(script):
    cmp_delay = script("cmp_delay")
    found = {"trip_vdd_v": 1.3, "trip_input_mv": 0.5}
    with pytest.raises(RuntimeError):
        cmp_delay.pick(found, cmp_delay.RAMP_FIGURES, "ramp at tt, 27 C")
    assert cmp_delay.pick(dict(found, rising_edges=1.0, extra=3.0), cmp_delay.RAMP_FIGURES, "x") == \
        {"trip_vdd_v": 1.3, "trip_input_mv": 0.5, "rising_edges": 1.0}
