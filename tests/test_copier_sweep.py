import numpy as np
import pytest


def test_copier_sweep_needs_the_swept_devices(script, tmp_path, monkeypatch):
    copier_sweep = script("copier_sweep")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sprowl_mvc.spice").write_text(".subckt sprowl_mvc\n.ends\n")
    monkeypatch.setattr(copier_sweep, "ROOT", str(tmp_path))
    with pytest.raises(copier_sweep.SimError):
        copier_sweep.column_netlist(10)
