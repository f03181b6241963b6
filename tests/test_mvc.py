import numpy as np
import pytest


def test_committed_copier_netlist_is_the_generators(script):
    assert script("mvc_netlist").main(["mvc_netlist", "--check"]) == 0


def tables(offset_mv, node="v(s4)"):
    supply = np.linspace(0.7, 1.6, 181)
    names = [f"v(xmvc.t{k})" for k in range(1, 18)] + [f"v(xmvc.c{k})" for k in (1, 2, 3, 4, 5, 6, 7, 8, 17)]
    names += [f"v(s{c})" for c in range(8)]
    settled = {"v(vdd)": supply}
    for index, name in enumerate(names):
        settled[name] = 0.01 * (index + 1) + 0.0 * supply
    time = np.linspace(0.0, 18e-3, 1801)
    vdd = 100.0 * time
    ramp = {"time": time, "v(vdd)": vdd}
    for name in names:
        ramp[name] = np.interp(vdd, supply, settled[name])
    # the copy of code 4 is high by offset_mv once the supply passes 1.2 V
    ramp[node] = ramp[node] + np.where(vdd >= 1.2, 1e-3 * offset_mv, 0.0)
    return settled, ramp


def test_node_errors_known_answer(script):
    trim = script("mvc_trim")
    settled, ramp = tables(2.0)
    errors = trim.node_errors(settled, ramp)
    assert errors["copy"][13] == pytest.approx(2.0, abs=0.01)
    assert errors["copy"][12] == pytest.approx(0.0, abs=0.01)
    assert errors["tap"][13] == pytest.approx(0.0, abs=0.01)
    settled, ramp = tables(-3.0)
    assert trim.node_errors(settled, ramp)["copy"][13] == pytest.approx(-3.0, abs=0.01)


def test_node_error_taken_at_the_codes_own_supply(script):
    trim = script("mvc_trim")
    # code 4 is judged at 0.94 x 1.3 V = 1.222 V, so a step at 1.25 V is not seen
    settled, ramp = tables(0.0)
    ramp["v(s4)"] = ramp["v(s4)"] + np.where(ramp["v(vdd)"] >= 1.25, 5e-3, 0.0)
    assert trim.node_errors(settled, ramp)["copy"][13] == pytest.approx(0.0, abs=0.01)


def test_missing_column_fails(script):
    trim = script("mvc_trim")
    settled, ramp = tables(0.0)
    del ramp["v(xmvc.t9)"]
    with pytest.raises(trim.TrimError):
        trim.node_errors(settled, ramp)


def test_trim_moves_charge_against_the_error(script):
    trim = script("mvc_trim")
    # a node of 500 fF that is 1 mV high loses 1 fF from its MIM to v2b (v2 = 0.5 V)
    new = trim.new_trims([0.0, 3.0, -2.0], [0.0, 500.0, 250.0], [0.0, 1.0, -2.0])
    assert new == [0.0, 2.0, -1.0]


def test_rewrite_needs_the_list(script):
    trim = script("mvc_trim")
    source = "A = 1\nTAP_TRIM = [0.0, 1.0,\n            2.0]\nB = 2\n"
    assert trim.rewrite(source, "TAP_TRIM", [0.0, 3.0]) == "A = 1\nTAP_TRIM = [0.0, 3.0]\nB = 2\n"
    with pytest.raises(trim.TrimError):
        trim.rewrite(source, "COPY_TRIM", [0.0])
