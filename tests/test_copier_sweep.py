import re


def test_variant_scales_follower_and_top(script, tmp_path, monkeypatch):
    sweep = script("copier_sweep")
    monkeypatch.setattr(sweep, "WORK", tmp_path)
    text = sweep.variant(8).read_text()
    followers = re.findall(r"^xm(\d+) .* w=10 l=0.5 .* m=(\d+) mult=(\d+)$", text, flags=re.M)
    assert len(followers) == 18
    assert all(m == "8" and mult == "8" for _, m, mult in followers)
    top = re.search(r"^xm18 .* w=(\S+) l=0.5 .* m=(\d+) ", text, flags=re.M)
    base = sweep.load("mvc_netlist")
    assert float(top.group(1)) == base.TOP[0] * 8 / base.FOLLOWER[2]


def test_error_lines_name_every_code(script):
    lines = script("copier_sweep").error_lines()
    for code in range(8):
        assert f"(v(s{code}) - v(xmvc.t{9 + code}))" in lines
        assert f'echo "copy{code}_mv = $&copy{code}_mv"' in lines
