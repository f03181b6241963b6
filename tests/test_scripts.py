import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_box_drift_known_answer():
    ref_tc = load("ref_tc")
    temp = np.arange(0.0, 70.1, 5.0)
    bowed = 0.3375 + 1e-6 * (temp - 35.0) ** 2
    assert ref_tc.box_drift_mv_per_c(temp, bowed) == pytest.approx(1e3 * 1e-6 * 35.0 ** 2 / 70.0)
    falling = 0.3375 - 50e-6 * temp
    assert ref_tc.box_drift_mv_per_c(temp, falling) == pytest.approx(0.05)
    assert ref_tc.box_drift_mv_per_c(temp[::-1], falling[::-1]) == pytest.approx(0.05)


def test_cmp_delay_figures():
    cmp_delay = load("cmp_delay")
    log = "trip_vdd_v = 1.3012\ntrip_input_mv = 0.52\nnoise = nan\njunk line\nhysteresis_mv = abc\n"
    found = cmp_delay.figures(log)
    assert found == {"trip_vdd_v": 1.3012, "trip_input_mv": 0.52}


def test_cmp_delay_missing_figure_fails(tmp_path, monkeypatch):
    cmp_delay = load("cmp_delay")
    monkeypatch.setattr(cmp_delay, "WORK", tmp_path)
    deck = "* divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho trip_vdd_v = 1.3\n.endc\n.end\n"
    assert cmp_delay.run("ok", deck, ["trip_vdd_v"]) == {"trip_vdd_v": 1.3}
    with pytest.raises(RuntimeError):
        cmp_delay.run("missing", deck, ["trip_input_mv"])


def test_cmp_delay_deck_edit_must_match():
    cmp_delay = load("cmp_delay")
    with pytest.raises(RuntimeError):
        cmp_delay.make_deck(".lib x/sky130.lib.spice tt\n.temp 27\n", "ss", 0, [("absent", "x")])


def test_copier_sweep_needs_the_swept_devices(tmp_path, monkeypatch):
    copier_sweep = load("copier_sweep")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sprowl_mvc.spice").write_text(".subckt sprowl_mvc\n.ends\n")
    monkeypatch.setattr(copier_sweep, "ROOT", str(tmp_path))
    with pytest.raises(copier_sweep.SimError):
        copier_sweep.column_netlist(10)
