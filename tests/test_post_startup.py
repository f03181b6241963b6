import numpy as np
import pytest

from sprowl import post
from test_post import LOG, LOG_FALLBACK, fails, read_back, run, write

# dc value at 0.846 V and its slope with the supply, different for every probe
DC = {"v(x0.v2)": (0.3375, 0.010), "v(x0.v2b)": (0.339, 0.012), "v(x0.t9)": (0.16875, 0.020), "v(x0.t16)": (0.30, -0.015),
      "v(x0.s0)": (0.17, 0.030), "v(x0.s7)": (0.31, 0.005)}

# Shortfall at 0.846 V for each probe and rate; it falls linearly to nothing at 1.2 V
SHORT = {"v(x0.v2)": 0.04, "v(x0.v2b)": 0.09, "v(x0.t9)": 0.16, "v(x0.t16)": 0.10, "v(x0.s0)": 0.20, "v(x0.s7)": 0.07}
RATE_SHARE = {"1": 0.3, "3": 0.6, "10": 1.0}
OUT2 = {"1": 0.74, "3": 0.75, "10": 0.76}
FIGURES = {"v(x0.v2)": "settled_pct", "v(x0.v2b)": "v2b_settled_pct", "v(x0.t9)": "t9_settled_pct", "v(x0.t16)": "t16_settled_pct",
           "v(x0.s0)": "s0_settled_pct", "v(x0.s7)": "s7_settled_pct"}


def dc(probe, supply):
    value, slope = DC[probe]
    return value + slope * (supply - 0.846)


def share(probe, rate, supply):
    return 1.0 - SHORT[probe] * RATE_SHARE[rate] * np.clip((1.2 - supply) / (1.2 - 0.846), 0.0, None)


def startup_files(folder, out2=OUT2):
    supply = np.round(np.arange(0.60, 1.8001, 0.06), 6)
    sweep = {"v-sweep": supply, "v(vdd0)": supply - 1e-6, "v(x0.out2)": supply}
    for probe in DC:
        sweep[probe] = dc(probe, supply - 1e-6)
    write(folder / "startup_dc.txt", sweep)

    for rate, run_ in post.STARTUP_RATES.items():
        time = np.linspace(0.0, run_.stop, 6001)
        vdd = run_.rate * time
        vdd[0] = 1e-30
        # out2 rises over 20 mV of supply, so it crosses half supply 10 mV above its start
        columns = {"time": time, "v(vdd0)": vdd, "v(x0.out2)": vdd * np.clip((vdd - out2[rate]) / 0.02, 0.0, 1.0)}
        columns["v(x0.out2)"][0] = 1e-27
        for probe in DC:
            columns[probe] = share(probe, rate, vdd) * dc(probe, vdd)
        write(folder / f"startup_{rate}.txt", columns)
    (folder / "run.log").write_text(LOG)


def test_startup_known_answer(tmp_path, capsys):
    startup_files(tmp_path)
    status, figures, _ = run(capsys, "startup", tmp_path)
    assert status == 0
    assert figures["dc_converged"] == 1
    for rate in post.STARTUP_RATES:
        for probe, figure in FIGURES.items():
            expected = 100.0 * (1.0 - SHORT[probe] * RATE_SHARE[rate])
            assert figures[f"{figure}_{rate}"] == pytest.approx(expected, abs=0.01)
        assert figures[f"out2_vdd_{rate}"] == pytest.approx(OUT2[rate] + 0.01, abs=5e-4)
        expected = 100.0 * share("v(x0.v2)", rate, OUT2[rate] + 0.01)
        assert figures[f"v2_at_out2_pct_{rate}"] == pytest.approx(expected, abs=0.02)
        expected = 100.0 * share("v(x0.v2b)", rate, OUT2[rate] + 0.01)
        assert figures[f"v2b_at_out2_pct_{rate}"] == pytest.approx(expected, abs=0.02)
    # the row's figure is the 10 V/ms one
    assert figures["settled_pct"] == pytest.approx(96.0, abs=0.01)
    assert "t9_settled_pct" not in figures


def test_startup_share_known_values(tmp_path, capsys):
    # Each slip gives another answer: t9 at 10 V/ms is 84.00 %, inverted 119.05 %, the dc value
    # for the ramp value 100 %, at 0.9 V 86.44 %, the dc value at 0.60 V 86.52 %, and
    # t16, s0 or s7 in its place 90, 80 or 93 %
    startup_files(tmp_path)
    status, figures, _ = run(capsys, "startup", tmp_path)
    assert status == 0
    assert figures["t9_settled_pct_10"] == pytest.approx(84.0, abs=0.01)
    assert figures["t16_settled_pct_10"] == pytest.approx(90.0, abs=0.01)
    assert figures["s0_settled_pct_10"] == pytest.approx(80.0, abs=0.01)
    assert figures["s7_settled_pct_10"] == pytest.approx(93.0, abs=0.01)
    assert figures["settled_pct_1"] == pytest.approx(98.8, abs=0.01)
    assert figures["settled_pct_3"] == pytest.approx(97.6, abs=0.01)


def test_startup_dc_fallback_leaves_shares_out(tmp_path, capsys):
    startup_files(tmp_path)
    (tmp_path / "run.log").write_text(LOG_FALLBACK)
    status, figures, error = run(capsys, "startup", tmp_path)
    assert status == 0
    assert figures["dc_converged"] == 0
    assert "settled_pct" not in figures
    assert "v2_at_out2_pct_10" not in figures
    assert figures["out2_vdd_3"] == pytest.approx(0.76, abs=5e-4)
    assert "transient op" in error


@pytest.mark.parametrize("log", ["", "Circuit: * sprowl startup\n\nNo. of Data Rows : 41\n"])
def test_startup_log_without_marker_fails(tmp_path, capsys, log):
    startup_files(tmp_path)
    (tmp_path / "run.log").write_text(log)
    assert fails(capsys, "startup", tmp_path, "run.log")


@pytest.mark.parametrize("name", ["startup_1.txt", "startup_3.txt", "startup_10.txt", "startup_dc.txt"])
def test_startup_missing_file_fails(tmp_path, capsys, name):
    startup_files(tmp_path)
    (tmp_path / name).unlink()
    assert fails(capsys, "startup", tmp_path, name)


@pytest.mark.parametrize("name", ["startup_3.txt", "startup_dc.txt"])
@pytest.mark.parametrize("probe", ["v(x0.out2)", "v(x0.t16)", "v(x0.s7)"])
def test_startup_missing_column_fails(tmp_path, capsys, name, probe):
    startup_files(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(probe, "v(x0.other)", 1))
    assert fails(capsys, "startup", tmp_path, f"no column {probe}")


@pytest.mark.parametrize("garble, message", [
    (lambda fields: fields[:-1], "fields"),
    (lambda fields: fields[:-1] + ["nan"], "not finite"),
    (lambda fields: fields[:-1] + ["1.0e-0.3"], "not a number"),
])
def test_startup_garbled_row_fails(tmp_path, capsys, garble, message):
    startup_files(tmp_path)
    path = tmp_path / "startup_10.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(garble(lines[500].split()))
    path.write_text("\n".join(lines) + "\n")
    assert fails(capsys, "startup", tmp_path, message)


def test_startup_cut_short_fails(tmp_path, capsys):
    startup_files(tmp_path)
    path = tmp_path / "startup_1.txt"
    columns = read_back(path)
    write(path, {name: values[:-20] for name, values in columns.items()})
    assert fails(capsys, "startup", tmp_path, "ends at")

    startup_files(tmp_path)
    path = tmp_path / "startup_dc.txt"
    columns = read_back(path)
    write(path, {name: values[:-3] for name, values in columns.items()})
    assert fails(capsys, "startup", tmp_path, "ends at")


def test_startup_files_of_swapped_rates_fail(tmp_path, capsys):
    startup_files(tmp_path)
    (tmp_path / "startup_3.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "startup_10.txt").rename(tmp_path / "startup_3.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "startup_10.txt")
    assert fails(capsys, "startup", tmp_path)


def test_startup_out2_faults_fail(tmp_path, capsys):
    startup_files(tmp_path, out2={"1": 0.74, "3": 5.0, "10": 0.76})
    assert fails(capsys, "startup", tmp_path, "never rises")
    startup_files(tmp_path, out2={"1": 0.74, "3": 0.2, "10": 0.76})
    assert fails(capsys, "startup", tmp_path, "above half supply")
    # a rise below the dc sweep has no settled value to compare with
    startup_files(tmp_path, out2={"1": 0.55, "3": 0.75, "10": 0.76})
    assert fails(capsys, "startup", tmp_path, "outside the sweep")
