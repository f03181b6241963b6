import pytest

KIT = """* other models
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}
.model diodeint d
+ cj = {sw_pw_dnw_cj*1e-12}
+ rs = {900*1e-12}
+ n = 1.0791
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
.subckt sky130_fd_pr__model__parasitic__diode_ps2dn a c
+ rs = {900*1e-12}
.ends sky130_fd_pr__model__parasitic__diode_ps2dn
"""


def test_copy_has_zero_series_resistance(script):
    junctions = script("junctions")
    text = junctions.junction_copy(KIT)
    assert ".subckt sprowl_pw2dn a c" in text
    assert "+ rs = 0\n" in text
    assert "900" not in text
    assert "sw_pw_dnw_cj" in text and "n = 1.0791" in text
    assert "ps2dn" not in text and "diodeint" not in text


def test_missing_junction_fails(script):
    junctions = script("junctions")
    with pytest.raises(junctions.JunctionError):
        junctions.junction_copy(KIT.replace("diode_pw2dn", "diode_pw2xx"))


def test_missing_series_resistance_fails(script):
    junctions = script("junctions")
    with pytest.raises(junctions.JunctionError):
        junctions.junction_copy(KIT.replace("+ rs = {900*1e-12}\n+ n", "+ n"))
