from pathlib import Path

import pytest

from panbrix.fingers import FingerError, fingers, main

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def test_every_finger_of_the_device_and_no_other():
    assert fingers(CASE, "amp", "g1", "d1", LVT) == ["x0", "x1", "x5"]


def test_the_other_side_of_the_pair():
    assert fingers(CASE, "AMP", "G2", "D2", LVT) == ["x2"]


def test_schematic_input_device():
    text = (ROOT / "cells" / "pbx_ota1.spice").read_text()
    assert fingers(text, "pbx_ota1", "g1", "d1", LVT) == ["xm1"]
    assert fingers(text, "pbx_ota1", "g2", "d2", LVT) == ["xm2"]


def test_no_match_fails():
    with pytest.raises(FingerError):
        fingers(CASE, "amp", "g1", "d1", "sky130_fd_pr__pfet_01v8")


def test_missing_subcircuit_fails():
    with pytest.raises(FingerError):
        fingers(CASE, "nokit_amp", "g1", "d1", LVT)


def test_cut_off_netlist_fails():
    with pytest.raises(FingerError):
        fingers(CASE.split(".ends amp")[0], "amp", "g1", "d1", LVT)


def test_missing_file_fails(tmp_path, capsys):
    assert main(["fingers.py", str(tmp_path / "none.spice"), "amp", "g1", "d1", LVT]) == 1
    assert capsys.readouterr().out == ""
