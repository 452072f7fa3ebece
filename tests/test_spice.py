import pytest

from tafcyc import spice


def test_figures_are_read_in_order():
    text = "Circuit: x\npower_mw = 2.5\nanalog_mw =  -1.5e-1\nnot = a figure\n"
    assert spice.parse_figures(text) == {"power_mw": 2.5, "analog_mw": -0.15}


def test_warnings_pass_and_errors_fail():
    spice.check_log("OSDI(debug) n1: Warning: singular matrix: check node a\nNote: source stepping\n")
    with pytest.raises(spice.SimulationError, match="RHS"):
        spice.check_log('Error: RHS "-1e3*i_vdda*v(vdda)[0]" invalid\n')
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; initial timepoint\n")


def test_environment_must_be_complete(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.environment()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(spice.SimulationError, match="not set"):
        spice.environment()
