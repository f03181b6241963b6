from pathlib import Path

import numpy as np
import pytest

from model import bench, decks, threshold
from model.threshold import ModelError
from sprowl.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_transistor_thresholds_from_the_whole_ip():
    found = bench.transistor_thresholds(CASES / "whole.txt")
    for code in threshold.CODES:
        assert found[code] == pytest.approx(0.9 + 0.1 * code + 0.0125, abs=1e-9)


@pytest.mark.parametrize("name", ["whole_garbled.txt", "whole_short.txt", "whole_missing.txt", "nothing.txt"])
def test_a_bad_whole_ip_table_fails(name):
    with pytest.raises(MeasureError):
        bench.transistor_thresholds(CASES / name)


def test_a_code_never_released_fails():
    with pytest.raises(ModelError):
        bench.transistor_thresholds(CASES / "whole_stuck.txt")


def rows(thresholds):
    return {code: {"threshold": value} for code, value in thresholds.items()}


def test_worst_difference_in_both_orders():
    transistors = {code: 0.9 + 0.1 * code for code in threshold.CODES}
    model = dict(transistors)
    model[2] += 4e-3
    model[6] -= 7e-3
    errors, worst = bench.differences(rows(model), transistors)
    assert worst == pytest.approx(7e-3, abs=1e-12)
    assert errors[6] == pytest.approx(-7e-3, abs=1e-12)
    assert errors[2] == pytest.approx(4e-3, abs=1e-12)
    model[2], model[6] = transistors[2] + 7e-3, transistors[6] - 4e-3
    assert bench.differences(rows(model), transistors)[1] == pytest.approx(7e-3, abs=1e-12)


def test_a_missing_code_fails():
    transistors = {code: 0.9 + 0.1 * code for code in threshold.CODES}
    model = dict(transistors)
    del model[7]
    with pytest.raises(ModelError):
        bench.differences(rows(model), transistors)


def test_noise_table():
    table = decks.noise_table(CASES / "noise_white.txt")
    sigma = threshold.input_noise(table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"], 1.3)
    low, high = threshold.noise_band(1.3)
    assert sigma == pytest.approx(1e-6 * np.sqrt(high - low), rel=1e-6)


def test_a_garbled_noise_table_fails():
    with pytest.raises(MeasureError):
        decks.noise_table(CASES / "noise_garbled.txt")


def test_fill_needs_every_value():
    assert decks.fill(".include @HEADER@\n.tran 1u @STOP@", {"HEADER": "h.spice", "STOP": "2m"}) == \
        ".include h.spice\n.tran 1u 2m"
    with pytest.raises(decks.DeckError):
        decks.fill(".include @NETLIST@", {"HEADER": "h.spice"})


def test_every_template_has_only_known_placeholders():
    known = {"HEADER", "NETLIST", "ROOT", "STOP"}
    for template in decks.TEMPLATES.glob("*.spice"):
        assert set(decks.PLACEHOLDER.findall(template.read_text())) <= known, template.name
    assert {path.stem for path in decks.TEMPLATES.glob("*.spice")} == set(bench.BLOCKS) | {"whole"}


def test_simulator_errors_are_found():
    assert decks.SIMULATOR_ERROR.search("Error: no such vector v(x9.vsel)\n")
    assert decks.SIMULATOR_ERROR.search("doAnalyses: TRAN:  Timestep too small\n")
    assert not decks.SIMULATOR_ERROR.search("Warning: redefinition of .subckt sprowl_pw2dn, ignored\n")


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_a_failed_deck_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(decks, "TEMPLATES", tmp_path / "none")
    assert bench.main() == 1


def fake_ngspice(tmp_path, monkeypatch, body):
    """A stand-in ngspice on PATH and one template, so that decks.run can be tried without a kit."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "reference.spice").write_text("* title\n.include @HEADER@\n.end\n")
    monkeypatch.setattr(decks, "TEMPLATES", templates)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return run_folder


@pytest.mark.parametrize("body", ["exit 1", "echo 'Error: unknown subckt: sprowl_ref'",
                                  "echo 'doAnalyses: TRAN:  Timestep too small'"])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, body):
    folder = fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(decks.DeckError):
        decks.run("reference", folder, {"HEADER": "h.spice", "NETLIST": "c.spice", "ROOT": "."})


def test_a_simulation_out_of_time_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    with pytest.raises(decks.DeckError):
        decks.run("reference", folder, {"HEADER": "h.spice", "NETLIST": "c.spice", "ROOT": "."}, timeout=1)


def test_a_clean_simulation_writes_its_deck(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "echo 'No. of Data Rows : 10'")
    decks.run("reference", folder, {"HEADER": "h.spice", "NETLIST": "c.spice", "ROOT": "."})
    assert (folder / "reference.spice").read_text() == "* title\n.include h.spice\n.end\n"
    assert "ngbehavior=hsa" in (folder / ".spiceinit").read_text()
