import pytest


def results(sweep, code4):
    """Sweep results with code 4 at the given thresholds, one a temperature, at every corner."""
    found = {}
    for process in sweep.CORNERS:
        for temp, value in zip(sweep.TEMPERATURES, code4):
            rows = {code: {"threshold": 0.9 + 0.1 * code, "v2": 0.5, "copier_error": 0.0, "offset": 0.0,
                           "ratio": 3.6, "noise": 1e-3} for code in range(8)}
            rows[4]["threshold"] = value
            found[(process, temp)] = rows
    return found


def test_drift_is_the_box_over_the_span(script):
    sweep = script("model_sweep")
    span = sweep.TEMPERATURES[-1] - sweep.TEMPERATURES[0]
    values = [1.3] * len(sweep.TEMPERATURES)
    values[1], values[-2] = 1.3 + 7e-3, 1.3 - 7e-3
    lines = sweep.drift_table(results(sweep, values))
    assert f"| tt | {14.0 / span:.3f} |" in lines
    values[1], values[-2] = values[-2], values[1]
    assert f"| ff | {14.0 / span:.3f} |" in sweep.drift_table(results(sweep, values))


def test_every_table_says_it_comes_from_the_model(script):
    sweep = script("model_sweep")
    found = results(sweep, [1.3] * len(sweep.TEMPERATURES))
    for lines in (sweep.code_table(found, "tt"), sweep.code4_table(found), sweep.drift_table(found)):
        assert any("from the model" in line for line in lines)
    assert any("estimate" in line for line in sweep.code4_table(found))


def test_header_needs_the_kit(script, monkeypatch):
    sweep = script("model_sweep")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SweepError):
        sweep.header("tt", 27)


def test_header_needs_every_kit_file(script, monkeypatch, tmp_path):
    sweep = script("model_sweep")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sweep, "JUNCTIONS", tmp_path / "junctions.spice")
    (tmp_path / "junctions.spice").write_text("")
    with pytest.raises(sweep.SweepError):
        sweep.header("ss", 0)


def test_a_failed_point_shows_as_failed(script):
    sweep = script("model_sweep")
    found = results(sweep, [1.3] * len(sweep.TEMPERATURES))
    del found[("ff", sweep.TEMPERATURES[2])]
    assert any("failed" in line for line in sweep.code_table(found, "ff"))
    assert not any("failed" in line for line in sweep.code_table(found, "tt"))
    assert "| ff | failed |" in sweep.drift_table(found)
    assert any(line.startswith(f"| ff | {sweep.TEMPERATURES[2]} | failed") for line in sweep.code4_table(found))
