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
