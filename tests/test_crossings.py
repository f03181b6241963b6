import concurrent.futures
import math


def done(value):
    future = concurrent.futures.Future()
    future.set_result(value)
    return future


def test_selector_worst_code_either_sign(script):
    crossings = script("crossings")
    found = {f"vsel_code{code}": crossings.COPIES[code] for code in range(8)}
    found["vsel_code3"] += 0.4e-3
    found["vsel_code6"] -= 2e-3
    (figure, value, met), = crossings.sel(found, None)
    assert abs(value - 2.0) < 1e-6 and not met
    found["vsel_code6"] = crossings.COPIES[6] - 0.5e-3
    (figure, value, met), = crossings.sel(found, None)
    assert abs(value - 0.5) < 1e-6 and met


def test_reference_window(script):
    crossings = script("crossings")
    assert [met for _, _, met in crossings.ref({"v2_1v3_mv": 500.2, "line_pct": 0.05}, None)] == [True, True]
    assert [met for _, _, met in crossings.ref({"v2_1v3_mv": 492.0, "line_pct": -0.2}, None)] == [False, False]


def test_comparator_needs_one_edge(script):
    crossings = script("crossings")
    results = crossings.cmp({"trip_input_mv": -1.0, "rising_edges": 2.0}, None)
    assert [met for _, _, met in results] == [True, False]


def test_missing_figure_is_a_miss(script):
    crossings = script("crossings")
    rows = crossings.judge("sprowl_gfd", "gfd_dc", done({"trip_down_v": 0.71}), crossings.gfd, "ss-caplow", 0)
    assert len(rows) == 1 and rows[0][-1] is False and math.isnan(rows[0][-2])
