import pytest


def test_figures_known_answer(script):
    block = script("block")
    log = "Circuit: * deck\ntrip_mv = 1.25\n  offset_mv = -0.5e-1\nnote: x = y z\ndone\n"
    assert block.figures(log) == {"trip_mv": 1.25, "offset_mv": -0.05}


def test_figures_garbled_value_fails(script):
    block = script("block")
    with pytest.raises(block.DeckError):
        block.figures("trip_mv = 1.2.3\n")
    with pytest.raises(block.DeckError):
        block.figures("trip_mv = nan\n")


def test_unknown_corner_fails(script):
    block = script("block")
    with pytest.raises(block.DeckError):
        block.corner_header("nokit", 27, 1.8)


def test_deck_without_corner_include_fails(script, tmp_path):
    block = script("block")
    deck = tmp_path / "plain.spice"
    deck.write_text("* plain\nv1 a 0 1\n.end\n")
    with pytest.raises(block.DeckError):
        block.run(deck, "tt", 27)


def test_parameters_follow_the_decks_own(script):
    block = script("block")
    text = "* deck\n.param rate=0.1\nv1 a 0 {rate}\n.control\nop\n.endc\n.end\n"
    edited = block.with_parameters(text, {"rate": "10"})
    assert edited.index(".param rate=0.1") < edited.index(".param rate=10") < edited.index(".control")
    assert block.with_parameters(text, {}) == text
    with pytest.raises(block.DeckError):
        block.with_parameters("* deck\nv1 a 0 1\n", {"rate": "10"})


def test_error_lines_and_figures_named_error(script):
    block = script("block")
    assert block.SIMULATOR_ERROR.search("Error: no such vector v(x)\n")
    assert block.SIMULATOR_ERROR.search("ERROR, library file x not found\n")
    assert not block.SIMULATOR_ERROR.search("error_mv = 0.4\n")


def test_crossed_corner_takes_the_capacitor_corner(script, monkeypatch):
    block = script("block")
    header = block.corner_header("ff-caphigh", 70, 1.8)
    assert "parameters_fet_ff.spice" in header and "parameters_cap_high.spice" in header
    assert "parameters_cap_nom.spice" not in header and ".lib " not in header
    header = block.corner_header("ss-caplow", 0, 1.8)
    assert "parameters_fet_ss.spice" in header and "parameters_cap_low.spice" in header


def test_unknown_crossed_corner_fails(script):
    block = script("block")
    with pytest.raises(block.DeckError):
        block.corner_header("ss-capmid", 0, 1.8)
