import numpy as np
import pytest


def test_cmp_delay_figures(script):
    cmp_delay = script("cmp_delay")
    log = "trip_vdd_v = 1.3012\ntrip_input_mv = 0.52\nnoise = nan\njunk line\nhysteresis_mv = abc\n"
    found = cmp_delay.figures(log)
    assert found == {"trip_vdd_v": 1.3012, "trip_input_mv": 0.52}


def test_cmp_delay_missing_figure_fails(script, tmp_path, monkeypatch):
    cmp_delay = script("cmp_delay")
    monkeypatch.setattr(cmp_delay, "WORK", tmp_path)
    deck = "* divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho trip_vdd_v = 1.3\n.endc\n.end\n"
    assert cmp_delay.run("ok", deck, ["trip_vdd_v"]) == {"trip_vdd_v": 1.3}
    with pytest.raises(RuntimeError):
        cmp_delay.run("missing", deck, ["trip_input_mv"])


def test_cmp_delay_deck_edit_must_match(script):
    cmp_delay = script("cmp_delay")
    with pytest.raises(RuntimeError):
        cmp_delay.make_deck(".lib x/sky130.lib.spice tt\n.temp 27\n", "ss", 0, [("absent", "x")])
