import numpy as np
import pytest

from sprowl import post

LOG = ("Using SPARSE 1.3 as Direct Linear Solver\n"
       "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
       "No. of Data Rows : 81\n"
       "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
       "Initial Transient Solution\n--------------------------\n\nNo. of Data Rows : 11001\n")
LOG_FALLBACK = LOG.replace("Dynamic gmin stepping completed\n\nNo. of Data Rows : 81",
                           "Transient op started\nNote: Transient op finished successfully\n\nNo. of Data Rows : 81")


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e", delimiter=" ")


def run(capsys, bench, folder):
    """Exit status, printed figures and the error text of one post run."""
    status = post.main(["post", bench, str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def read_back(path):
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    return {name: table[:, index] for index, name in enumerate(names)}


def fails(capsys, bench, folder, message=""):
    status, _, error = run(capsys, bench, folder)
    return status == 1 and f"sprowl.post {bench}:" in error and message in error


def ramp_time(rate, stop, dense, coarse):
    """Fine steps while the supply ramps to 1.95 V, coarse ones after."""
    knee = 2.0 / rate
    return np.concatenate((np.arange(0.0, knee, dense), np.arange(knee, stop, coarse), [stop]))


def released(vdd, threshold):
    return np.where(vdd >= threshold, vdd, 0.0)


# Ramp benches

COPY_LAGS = [1.5, -2.0, 0.5, 4.0, -0.25, 3.0, 0.0, 2.5]


def dc_vsel(code, supply):
    return 0.16875 + 0.01875 * code + 0.004 * (supply - 1.2)


def ramp_files(folder, offsets, lags=COPY_LAGS, stop=22e-3):
    """Slow ramp with every code released at nominal plus offset, and its copies' dc sweep."""
    time = ramp_time(post.RAMP_SLOW.rate, stop, 2e-6, 2e-6)
    vdd = np.minimum(100.0 * time, 1.8)
    columns = {"time": time}
    for code, (offset, lag) in enumerate(zip(offsets, lags)):
        level = 0.94 * post.nominal(code)
        columns[f"v(vdd{code})"] = vdd
        columns[f"v(pg{code})"] = released(vdd, post.nominal(code) + offset)
        # the lag is exact only at 0.94 of nominal
        columns[f"v(x{code}.vsel)"] = dc_vsel(code, vdd) + 1e-3 * lag + 0.02 * (vdd - level)
    write(folder / "ramp.txt", columns)

    supply = np.round(np.arange(0.84, 1.5101, 0.067), 6)
    sweep = {"v-sweep": supply, "v(vddp)": supply - 1e-6}
    for code in post.CODES:
        sweep[f"v(xp.s{code})"] = dc_vsel(code, supply - 1e-6)
    write(folder / "copies_dc.txt", sweep)
    (folder / "run.log").write_text(LOG)


def test_ramp_slow_known_answer(tmp_path, capsys):
    offsets = [0.0, 0.02, 0.0, -0.03, 0.0, 0.0, 0.01, 0.0]
    ramp_files(tmp_path, offsets)
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["codes_released"] == 8
    assert figures["threshold_code1_v"] == pytest.approx(1.02, abs=1e-3)
    assert figures["worst_error_pct"] == pytest.approx(100 * 0.03 / 1.2, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(70.0, abs=1.0)
    assert figures["step_max_mv"] == pytest.approx(130.0, abs=1.0)
    assert figures["transitions_max"] == 1
    assert figures["dc_converged"] == 1
    for code, lag in enumerate(COPY_LAGS):
        assert figures[f"copy_lag_code{code}_mv"] == pytest.approx(lag, abs=0.01)
    for dropped in ("t9_lag_mv", "s0_lag_mv", "vdiv_ratio_error_pct", "probe_dc_converged"):
        assert dropped not in figures


@pytest.mark.parametrize("order", [1, -1])
def test_copy_lag_extremes_in_both_orders(tmp_path, capsys, order):
    ramp_files(tmp_path, [0.0] * 8, lags=COPY_LAGS[::order])
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["copy_lag_min_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["copy_lag_max_mv"] == pytest.approx(4.0, abs=0.01)


def test_ramp_fast_known_answer(tmp_path, capsys):
    time = ramp_time(post.RAMP_FAST.rate, 15e-3, 0.1e-6, 5e-6)
    vdd = np.minimum(1e4 * time, 1.95)
    columns = {"time": time}
    for code in post.CODES:
        columns[f"v(vdd{code})"] = vdd
        columns[f"v(pg{code})"] = released(vdd, post.nominal(code) + 0.01)
    write(tmp_path / "ramp.txt", columns)
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["codes_released"] == 8
    assert figures["threshold_code7_v"] == pytest.approx(1.61, abs=2e-3)
    assert figures["pg_early_max_mv"] < 1.0
    assert not any(name.startswith("copy_lag") for name in figures)

    # an early bump of 0.5 V at 1.55 V, 5 us before the release of code 7
    bump = (vdd >= 1.55) & (vdd < 1.56)
    columns["v(pg7)"][bump] = 0.5
    write(tmp_path / "ramp.txt", columns)
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert figures["pg_early_max_mv"] == pytest.approx(500.0)
    assert figures["codes_released"] == 7

    columns["v(pg7)"] = 0.75 * released(vdd, 1.61)
    write(tmp_path / "ramp.txt", columns)
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["transitions_min"] == 0
    assert "threshold_code7_v" not in figures

    write(tmp_path / "ramp.txt", {name: values[time <= 4.9e-3] for name, values in columns.items()})
    assert fails(capsys, "ramp", tmp_path, "ends at")


def test_ramp_half_open_pg_is_not_released(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8)
    columns = read_back(tmp_path / "ramp.txt")
    columns["v(pg3)"] *= 0.75
    write(tmp_path / "ramp.txt", columns)
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["codes_released"] == 7
    assert figures["transitions_min"] == 0
    assert "threshold_code3_v" not in figures
    assert "worst_error_pct" not in figures


def test_ramp_cut_short_fails(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8, stop=21.99e-3)
    assert fails(capsys, "ramp", tmp_path, "ends at")


def test_ramp_at_another_rate_fails(tmp_path, capsys):
    time = np.linspace(0.0, 5e-3, 5001)
    vdd = np.minimum(1e3 * time, 1.8)
    columns = {"time": time}
    for code in post.CODES:
        columns[f"v(vdd{code})"] = vdd
        columns[f"v(pg{code})"] = released(vdd, post.nominal(code))
    write(tmp_path / "ramp.txt", columns)
    assert fails(capsys, "ramp", tmp_path, "neither ramp bench")


def test_ramp_dc_fallback_leaves_copy_lags_out(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8)
    (tmp_path / "run.log").write_text(LOG_FALLBACK)
    status, figures, error = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["dc_converged"] == 0
    assert "copy_lag_max_mv" not in figures
    assert "transient op" in error
    assert figures["codes_released"] == 8


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("", "no finished analysis"),
    ("Circuit: * sprowl ramp_slow\n\nNo. of Data Rows : 81\n", "no converged dc"),
    ("Initial Transient Solution\nNo. of Data Rows : 11001\n", "before the dc sweep"),
])
def test_ramp_log_without_convergence_marker_fails(tmp_path, capsys, log, message):
    ramp_files(tmp_path, [0.0] * 8)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    assert fails(capsys, "ramp", tmp_path, message)


@pytest.mark.parametrize("note", ["Note: True gmin stepping completed", "Note: Source stepping completed"])
def test_ramp_log_other_convergence_notes(tmp_path, capsys, note):
    ramp_files(tmp_path, [0.0] * 8)
    (tmp_path / "run.log").write_text(LOG.replace("Note: Dynamic gmin stepping completed", note))
    status, figures, _ = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["dc_converged"] == 1


def test_ramp_bad_copier_inputs_fail(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8)
    (tmp_path / "copies_dc.txt").unlink()
    assert fails(capsys, "ramp", tmp_path, "copies_dc.txt")

    ramp_files(tmp_path, [0.0] * 8)
    text = (tmp_path / "copies_dc.txt").read_text().replace("v(xp.s5)", "v(xp.s55)")
    (tmp_path / "copies_dc.txt").write_text(text)
    assert fails(capsys, "ramp", tmp_path, "no column v(xp.s5)")

    ramp_files(tmp_path, [0.0] * 8)
    lines = (tmp_path / "copies_dc.txt").read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "copies_dc.txt").write_text("\n".join(lines) + "\n")
    assert fails(capsys, "ramp", tmp_path, "not finite")

    ramp_files(tmp_path, [0.0] * 8)
    lines = (tmp_path / "copies_dc.txt").read_text().splitlines()
    (tmp_path / "copies_dc.txt").write_text("\n".join(lines[:-5]) + "\n")
    assert fails(capsys, "ramp", tmp_path, "ends at")

    ramp_files(tmp_path, [0.0] * 8)
    text = (tmp_path / "ramp.txt").read_text().replace("v(x2.vsel)", "v(x2.vdiv)")
    (tmp_path / "ramp.txt").write_text(text)
    assert fails(capsys, "ramp", tmp_path, "no column v(x2.vsel)")


# Drift, mismatch and power

def drift_files(folder, thresholds, stop=21e-3):
    time = np.linspace(0.0, stop, 2101)
    vdd = np.minimum(100.0 * time, 1.8)
    for celsius, threshold in thresholds.items():
        write(folder / f"drift_{celsius}.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": released(vdd, threshold)})


def test_drift_box(tmp_path, capsys):
    thresholds = {0: 1.305, 10: 1.301, 20: 1.300, 30: 1.298, 40: 1.300, 50: 1.302, 60: 1.303, 70: 1.299}
    drift_files(tmp_path, thresholds)
    status, figures, _ = run(capsys, "drift", tmp_path)
    assert status == 0
    assert figures["code4_mv_per_c"] == pytest.approx(7.0 / 70, abs=0.003)
    (tmp_path / "drift_40.txt").unlink()
    assert fails(capsys, "drift", tmp_path, "drift_40.txt")
    drift_files(tmp_path, thresholds, stop=20.9e-3)
    assert fails(capsys, "drift", tmp_path, "ends at")


def test_mismatch_sweep(tmp_path, capsys):
    time = np.linspace(0.0, 51e-3, 5101)
    vdd = np.interp(time, [0.0, 11e-3, 51e-3], [0.0, 1.1, 1.5])
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": released(vdd, 1.3123)})
    status, figures, _ = run(capsys, "mismatch", tmp_path)
    assert status == 0
    assert figures["code4_mv"] == pytest.approx(1312.3, abs=0.2)
    toggling = np.where((vdd >= 1.26) & (vdd < 1.33) | (vdd >= 1.40), vdd, 0.0)
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": toggling})
    assert fails(capsys, "mismatch", tmp_path, "3 transitions")
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": np.zeros_like(vdd)})
    assert fails(capsys, "mismatch", tmp_path, "0 transitions")
    cut = time <= 50e-3
    write(tmp_path / "sweep.txt", {"time": time[cut], "v(vdd4)": vdd[cut], "v(pg4)": released(vdd, 1.3123)[cut]})
    assert fails(capsys, "mismatch", tmp_path, "ends at")


def test_power_worst_code(tmp_path, capsys):
    time = np.linspace(0.0, 20e-3, 1001)
    vin = np.full_like(time, 1.8)
    columns = {"time": time, "v(vin)": vin}
    currents = [4e-9, 5e-9, 3e-9, 4e-9, 4e-9, 6e-9, 4e-9, 4e-9]
    for code, current in enumerate(currents):
        columns[f"i(vi{code})"] = np.full_like(time, current)
        columns[f"v(pg{code})"] = vin
    write(tmp_path / "power.txt", columns)
    status, figures, _ = run(capsys, "power", tmp_path)
    assert status == 0
    assert figures["supply_nw"] == pytest.approx(1.8 * 6.0, rel=1e-6)
    assert figures["supply_code2_nw"] == pytest.approx(1.8 * 3.0, rel=1e-6)
    columns["v(pg3)"] = 0.5 * vin
    write(tmp_path / "power.txt", columns)
    assert fails(capsys, "power", tmp_path, "code 3")
    columns["v(pg3)"] = vin
    write(tmp_path / "power.txt", {name: values[:-1] for name, values in columns.items()})
    assert fails(capsys, "power", tmp_path, "ends at")


def test_usage_errors(tmp_path, capsys):
    assert post.main(["post", "nonsense", str(tmp_path)]) == 2
    assert post.main(["post"]) == 2
    for bench in post.BENCHES:
        assert fails(capsys, bench, tmp_path)
