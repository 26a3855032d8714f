from pathlib import Path

import pytest

from panbrix.ota2_loop import LoopError, open_loop, subcircuit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def flat():
    return (CASES / "pbx_ota2_flat.spice").read_text()


def device(text, name):
    _, body = subcircuit(text, "pbx_ota2_open")
    return next(words for words in body if words[0] == name)


def test_extraction_sense_gates_move_to_their_own_ports():
    text = open_loop(flat())
    assert text.startswith(".subckt pbx_ota2_open VDD VSS INP INN OUTP OUTN SENSEP SENSEN RST IB VCM")
    # X0's gate was OUTN and X3's (continued over two lines) OUTP, so a swap would show here
    assert device(text, "X0")[2] == "SENSEN"
    assert device(text, "X3")[2] == "SENSEP"


def test_other_devices_and_wiring_stay():
    text = open_loop(flat())
    assert device(text, "X1")[2] == "VCM"
    assert device(text, "X2")[1:4] == ["OUTP", "xcore_ncas", "xcore_csa"]
    assert device(text, "X4")[2] == "RST"
    assert device(text, "C0")[1:3] == ["OUTP", "VSS"]


def test_schematic_wraps_the_core():
    text = open_loop((ROOT / "cells" / "pbx_ota2.spice").read_text())
    _, body = subcircuit(text, "pbx_ota2_open")
    assert body == [["Xcore", "VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "RST", "IB", "VCM",
                     "pbx_ota2_core"]]


def test_missing_sense_device_fails():
    text = flat().replace("X0 xcore_cmx OUTN", "X0 xcore_cmx xcore_fn")
    with pytest.raises(LoopError, match="1 and 0"):
        open_loop(text)


def test_two_sense_devices_on_one_output_fail():
    text = flat().replace("X0 xcore_cmx OUTN", "X0 xcore_cmx OUTP")
    with pytest.raises(LoopError, match="2 and 0"):
        open_loop(text)


def test_wrong_ports_fail():
    text = flat().replace("OUTP OUTN RST IB VCM\n", "OUTN OUTP RST IB VCM\n", 1)
    with pytest.raises(LoopError, match="ports"):
        open_loop(text)


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(LoopError, match="no subcircuit"):
        open_loop(flat().replace("pbx_ota2 ", "pbx_other ", 1))
    with pytest.raises(LoopError, match="no .ends"):
        open_loop(flat().replace(".ends pbx_ota2", ""))


def test_garbled_size_fails():
    with pytest.raises(LoopError):
        open_loop(flat().replace("w=0.5 l=3.5 nf=1\nX1", "w=0.5 l=three nf=1\nX1"))
