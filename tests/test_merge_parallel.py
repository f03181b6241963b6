from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def instance(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def test_parallel_fingers_become_one_instance(script):
    merge = script("merge_parallel")
    text, before, after = merge.merge((CASES / "parallel.spice").read_text())
    assert (before, after) == (6, 4)
    first = instance(text, "X0")
    assert first.endswith(" m=3 mult=3")
    assert " ad=0.08 " in first and " as=0.08 " in first
    assert " m=" not in instance(text, "X3") and " m=" not in instance(text, "X4")
    assert " m=" not in instance(text, "X5")
    assert "C0 a vss 1.5f" in text
    assert text.count("\nX") == 4


def test_other_length_or_net_is_kept_apart(script):
    merge = script("merge_parallel")
    text, _, _ = merge.merge((CASES / "parallel.spice").read_text())
    assert " l=0.6" in instance(text, "X3")
    assert instance(text, "X4").startswith("X4 b g vss vss ")


@pytest.mark.parametrize("name", ["garbled.spice", "multiplied.spice"])
def test_unreadable_netlist_fails(script, name):
    merge = script("merge_parallel")
    with pytest.raises(merge.MergeError):
        merge.merge((CASES / name).read_text())


def test_missing_netlist_fails(script, tmp_path):
    merge = script("merge_parallel")
    assert merge.main(["merge_parallel", "cell", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
