import numpy as np
import pytest

from sprowl import post


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def run(capsys, bench, folder):
    status = post.main(["post", bench, str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


def ramp_files(folder, offsets):
    time = np.arange(0.0, 22e-3, 2e-6)
    vdd = np.minimum(100.0 * time, 1.8)
    columns = {"time": time}
    for code, offset in enumerate(offsets):
        threshold = post.nominal(code) + offset
        columns[f"v(vdd{code})"] = vdd
        columns[f"v(pg{code})"] = np.where(vdd >= threshold, vdd, 0.0)
    columns["v(x0.xmvc.t9)"] = np.minimum(vdd, 0.1685) - 0.0005
    columns["v(x0.s0)"] = np.minimum(vdd, 0.1685) - 0.001
    columns["v(x0.vdiv)"] = 3 * vdd / 16 * 1.002
    write(folder / "ramp.txt", columns)
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\nInitial Transient Solution\n")
    write(folder / "probes_dc.txt", {"v-sweep": [0.9], "v(vdd0)": [0.9], "v(x0.xmvc.t9)": [0.1685],
                                     "v(x0.s0)": [0.1685], "v(x0.vdiv)": [0.16875]})


def test_ramp_known_answer(tmp_path, capsys):
    offsets = [0.0, 0.02, 0.0, -0.03, 0.0, 0.0, 0.01, 0.0]
    ramp_files(tmp_path, offsets)
    status, figures = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["codes_released"] == 8
    assert figures["threshold_code1_v"] == pytest.approx(1.02, abs=1e-3)
    assert figures["worst_error_pct"] == pytest.approx(100 * 0.03 / 1.2, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(70.0, abs=1.0)
    assert figures["step_max_mv"] == pytest.approx(130.0, abs=1.0)
    assert figures["transitions_max"] == 1
    assert figures["t9_lag_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["s0_lag_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["vdiv_ratio_error_pct"] == pytest.approx(0.2, abs=0.01)


def test_ramp_probes_left_out_after_fallback(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8)
    (tmp_path / "run.log").write_text("Note: Transient op started\nInitial Transient Solution\n")
    status, figures = run(capsys, "ramp", tmp_path)
    assert status == 0
    assert figures["probe_dc_converged"] == 0
    assert "t9_lag_mv" not in figures
    assert figures["codes_released"] == 8
    (tmp_path / "run.log").unlink()
    assert run(capsys, "ramp", tmp_path)[0] == 1


def test_ramp_missing_probe_fails(tmp_path, capsys):
    ramp_files(tmp_path, [0.0] * 8)
    (tmp_path / "probes_dc.txt").unlink()
    status, _ = run(capsys, "ramp", tmp_path)
    assert status == 1


def test_startup_known_answer(tmp_path, capsys):
    time = np.arange(0.0, 120e-6, 0.2e-6)
    vdd = np.minimum(1e4 * time, 1.8)
    lag = 1.0 - np.exp(-time / 10e-6)
    columns = {"time": time, "v(vdd0)": vdd, "v(x0.v2)": 0.3375 * lag}
    settled = {"v-sweep": [0.846], "v(vdd0)": [0.846], "v(x0.v2)": [0.3375]}
    for name, value in (("t9", 0.16875), ("t16", 0.3), ("s0", 0.16875), ("s7", 0.3)):
        probe = f"v(x0.xmvc.{name})" if name.startswith("t") else f"v(x0.{name})"
        columns[probe] = value * np.where(time > 60e-6, 1.0, 0.5)
        settled[probe] = [value]
    write(tmp_path / "startup.txt", columns)
    write(tmp_path / "startup_dc.txt", settled)
    status, figures = run(capsys, "startup", tmp_path)
    assert status == 0
    assert figures["settled_pct"] == pytest.approx(100 * (1 - np.exp(-8.46)), abs=0.05)
    assert figures["t16_settled_pct"] == pytest.approx(100.0, abs=0.01)


def test_drift_box(tmp_path, capsys):
    time = np.arange(0.0, 21e-3, 10e-6)
    vdd = np.minimum(100.0 * time, 1.8)
    thresholds = {0: 1.305, 10: 1.301, 20: 1.300, 30: 1.298, 40: 1.300, 50: 1.302, 60: 1.303, 70: 1.299}
    for celsius, threshold in thresholds.items():
        write(tmp_path / f"drift_{celsius}.txt",
              {"time": time, "v(vdd4)": vdd, "v(pg4)": np.where(vdd >= threshold, vdd, 0.0)})
    status, figures = run(capsys, "drift", tmp_path)
    assert status == 0
    assert figures["code4_mv_per_c"] == pytest.approx(7.0 / 70, abs=0.003)
    (tmp_path / "drift_40.txt").unlink()
    assert run(capsys, "drift", tmp_path)[0] == 1


def test_mismatch_sweep(tmp_path, capsys):
    time = np.linspace(0.0, 51e-3, 5101)
    vdd = np.interp(time, [0.0, 11e-3, 51e-3], [0.0, 1.1, 1.5])
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": np.where(vdd >= 1.3123, vdd, 0.0)})
    status, figures = run(capsys, "mismatch", tmp_path)
    assert status == 0
    assert figures["code4_mv"] == pytest.approx(1312.3, abs=0.2)
    toggling = np.where((vdd >= 1.26) & (vdd < 1.33) | (vdd >= 1.40), vdd, 0.0)
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": toggling})
    assert run(capsys, "mismatch", tmp_path)[0] == 1
    write(tmp_path / "sweep.txt", {"time": time, "v(vdd4)": vdd, "v(pg4)": np.zeros_like(vdd)})
    assert run(capsys, "mismatch", tmp_path)[0] == 1


def test_power_worst_code(tmp_path, capsys):
    time = np.linspace(0.0, 20e-3, 1001)
    vin = np.full_like(time, 1.8)
    columns = {"time": time, "v(vin)": vin}
    currents = [4e-9, 5e-9, 3e-9, 4e-9, 4e-9, 6e-9, 4e-9, 4e-9]
    for code, current in enumerate(currents):
        columns[f"i(vi{code})"] = np.full_like(time, current)
        columns[f"v(pg{code})"] = vin
    write(tmp_path / "power.txt", columns)
    status, figures = run(capsys, "power", tmp_path)
    assert status == 0
    assert figures["supply_nw"] == pytest.approx(1.8 * 6.0, rel=1e-6)
    columns["v(pg3)"] = 0.5 * vin
    write(tmp_path / "power.txt", columns)
    assert run(capsys, "power", tmp_path)[0] == 1


def test_usage_errors(tmp_path, capsys):
    assert post.main(["post", "nonsense", str(tmp_path)]) == 2
    assert post.main(["post", "ramp", str(tmp_path)]) == 1
