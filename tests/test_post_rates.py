import numpy as np
import pytest

from sprowl import post
from test_post import fails, ramp_time, read_back, released, run, write


def rates_files(folder, late=0.0, faults=None):
    """Every code released at nominal plus `late` at each rate; faults maps (rate, code) to a pg function of vdd."""
    faults = faults or {}
    for rate, run_ in post.RATES.items():
        time = ramp_time(run_.rate, run_.stop, 0.5e-3 / run_.rate, 20e-6)
        vdd = np.minimum(run_.rate * time, 1.8)
        columns = {"time": time}
        for code in post.CODES:
            columns[f"v(vdd{code})"] = vdd
            fault = faults.get((rate, code))
            columns[f"v(pg{code})"] = fault(vdd) if fault else released(vdd, post.nominal(code) + late)
        write(folder / f"rate_{rate}.txt", columns)


def bump(height, at):
    """pg released at 1.1 V, with a bump of `height` volts while the supply is within 10 mV above `at`."""
    return lambda vdd: np.where((vdd >= at) & (vdd < at + 0.01), height, released(vdd, 1.1))


def sag(vdd):
    """Code 5 released at 1.4 V, sagging to 0.85 vdd from 1.5 to 1.55 V."""
    return np.where((vdd >= 1.5) & (vdd < 1.55), 0.85, 1.0) * released(vdd, 1.4)


def never(vdd):
    return np.zeros_like(vdd)


def test_rates_known_answer(tmp_path, capsys):
    rates_files(tmp_path)
    status, figures, _ = run(capsys, "rates", tmp_path)
    assert status == 0
    for rate in post.RATES:
        assert figures[f"pg_early_max_mv_{rate}"] < 1.0
        assert figures[f"transitions_min_{rate}"] == 1
        assert figures[f"transitions_max_{rate}"] == 1
        assert figures[f"threshold_code4_v_{rate}"] == pytest.approx(1.3, abs=2e-3)
    assert figures["pg_early_max_mv"] < 1.0
    assert figures["transitions_min"] == 1
    assert figures["transitions_max"] == 1


def test_late_release_is_fine(tmp_path, capsys):
    rates_files(tmp_path, late=0.15)
    status, figures, _ = run(capsys, "rates", tmp_path)
    assert status == 0
    assert figures["pg_early_max_mv"] < 1.0
    assert figures["transitions_min"] == 1
    assert figures["transitions_max"] == 1
    assert figures["threshold_code0_v_1"] == pytest.approx(1.05, abs=2e-3)


def test_early_release_is_seen(tmp_path, capsys):
    # code 2 (1.1 V) released at 0.95 V at 1 V/ms: pg is 1.034 V when the supply reaches 0.94 x 1.1 V
    rates_files(tmp_path, faults={("1", 2): lambda vdd: released(vdd, 0.95)})
    status, figures, _ = run(capsys, "rates", tmp_path)
    assert status == 0
    assert figures["pg_early_max_mv_1"] == pytest.approx(1034.0, abs=1.0)
    assert figures["pg_early_max_mv_0p3"] < 1.0
    assert figures["pg_early_max_mv"] == pytest.approx(1034.0, abs=1.0)
    assert figures["transitions_max"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_rates_worst_in_both_orders(tmp_path, capsys, order):
    first, middle, last = list(post.RATES)[::order]
    faults = {(first, 2): bump(0.06, 0.5), (last, 1): bump(0.03, 0.5),
              (middle, 5): sag, (last, 6): never}
    rates_files(tmp_path, faults=faults)
    status, figures, _ = run(capsys, "rates", tmp_path)
    assert status == 0
    assert figures[f"pg_early_max_mv_{first}"] == pytest.approx(60.0)
    assert figures[f"pg_early_max_mv_{last}"] == pytest.approx(30.0)
    assert figures[f"transitions_max_{middle}"] == 3
    assert figures[f"transitions_min_{middle}"] == 1
    assert figures[f"transitions_min_{last}"] == 0
    assert figures[f"edges_code6_{last}"] == 0
    assert figures["pg_early_max_mv"] == pytest.approx(60.0)
    assert figures["transitions_min"] == 0
    assert figures["transitions_max"] == 3


def test_rates_bad_inputs_fail(tmp_path, capsys):
    rates_files(tmp_path)
    (tmp_path / "rate_0p3.txt").unlink()
    assert fails(capsys, "rates", tmp_path, "rate_0p3.txt")

    rates_files(tmp_path)
    path = tmp_path / "rate_3.txt"
    path.write_text(path.read_text().replace("v(pg7)", "v(pgb7)", 1))
    assert fails(capsys, "rates", tmp_path, "no column v(pg7)")

    rates_files(tmp_path)
    columns = read_back(path)
    write(path, {name: values[:-2] for name, values in columns.items()})
    assert fails(capsys, "rates", tmp_path, "ends at")

    # the 1 V/ms file written at 3 V/ms
    rates_files(tmp_path)
    time = np.linspace(0.0, post.RATES["1"].stop, 6001)
    vdd = np.minimum(3e3 * time, 1.8)
    columns = {"time": time}
    for code in post.CODES:
        columns[f"v(vdd{code})"] = vdd
        columns[f"v(pg{code})"] = released(vdd, post.nominal(code))
    write(tmp_path / "rate_1.txt", columns)
    assert fails(capsys, "rates", tmp_path, "expected 1 V/ms")


# Stall

def stall_file(folder, pg=None, out1=None, stop=20e-3):
    time = np.linspace(0.0, stop, 10001)
    vdd = np.minimum(1e3 * time, 1.32)
    trip = released(vdd, 1.31)
    write(folder / "stall.txt", {"time": time, "v(vdd0)": vdd,
                                 "v(pg0)": trip if pg is None else pg(time, trip),
                                 "v(x0.out1)": trip if out1 is None else out1(time, trip)})


def toggling(time, trip):
    """Low again from 5 to 6 ms and from 8 to 9 ms."""
    return np.where((time >= 5e-3) & (time < 6e-3) | (time >= 8e-3) & (time < 9e-3), 0.0, trip)


def test_stall_known_answer(tmp_path, capsys):
    stall_file(tmp_path)
    status, figures, _ = run(capsys, "stall", tmp_path)
    assert status == 0
    assert figures["stall_pg_transitions"] == 1
    assert figures["stall_out1_transitions"] == 1


@pytest.mark.parametrize("which", ["pg", "out1"])
def test_stall_counts_each_output(tmp_path, capsys, which):
    stall_file(tmp_path, **{which: toggling})
    status, figures, _ = run(capsys, "stall", tmp_path)
    assert status == 0
    other = "out1" if which == "pg" else "pg"
    assert figures[f"stall_{which}_transitions"] == 5
    assert figures[f"stall_{other}_transitions"] == 1


def test_stall_half_open_output_counts_nothing(tmp_path, capsys):
    stall_file(tmp_path, out1=lambda time, trip: 0.8 * trip)
    status, figures, _ = run(capsys, "stall", tmp_path)
    assert status == 0
    assert figures["stall_out1_transitions"] == 0


def test_stall_bad_inputs_fail(tmp_path, capsys):
    assert fails(capsys, "stall", tmp_path, "stall.txt")
    stall_file(tmp_path, stop=19.9e-3)
    assert fails(capsys, "stall", tmp_path, "ends at")
    stall_file(tmp_path)
    path = tmp_path / "stall.txt"
    path.write_text(path.read_text().replace("v(x0.out1)", "v(x0.out2)"))
    assert fails(capsys, "stall", tmp_path, "no column v(x0.out1)")
