from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(text, name):
    start = text.index(f".subckt {name} ")
    end = text.index(f".ends {name}")
    lines = [line.strip() for line in text[start:end].splitlines()[1:]]
    return [line for line in lines if line and not line.startswith("*")]


def test_stall_deck_is_the_top_level_with_a_noise_source():
    top = body((ROOT / "spice" / "sprowl.spice").read_text(), "sprowl")
    noisy = body((ROOT / "tb" / "stall.spice").read_text(), "sprowl_noisy")
    assert [line for line in noisy if not line.startswith("vnoise ")] == \
        [line.replace("xcmp vdd vss vdiv ", "xcmp vdd vss vdivn ") for line in top]
    assert sum(line.startswith("vnoise vdivn vdiv ") for line in noisy) == 1
