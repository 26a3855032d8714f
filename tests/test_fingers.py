import os
import re
import subprocess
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


# The density deck's start, up to its offset's alter, on a stand-in for the macro: one subcircuit
# pbx_ota1 with the kit's model name around a plain BSIM4 device, so that the run takes a second.
STAND_IN = """\
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
Msky130_fd_pr__nfet_01v8_lvt d g s b stand_in_nmos w=1u l=1u
.ends
.model stand_in_nmos nmos level=14 version=4.5
.subckt pbx_ota1 d1 g1 d2 g2
{devices}
.ends
"""
PAIR = "Xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt\nXm2 d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|no such|not available|invalid|Unable to open", re.IGNORECASE | re.MULTILINE)


def deck_start(root, netlist="cells.spice"):
    """The deck's control block up to the transient, with $ROOT and the netlist as signoff and trim_check put them."""
    deck = (ROOT / "benches" / "density.spice").read_text()
    control = deck[deck.index("\n.control\n"):deck.index("\nsave ")]
    control = control.replace("$ROOT", str(root))
    if " cells.spice " not in control:
        raise AssertionError("the deck no longer names cells.spice, which trim_check replaces")
    control = control.replace(" cells.spice ", f" {netlist} ")
    # the deck's own parameters, which its control block reads
    parameters = "".join(line + "\n" for line in deck.splitlines() if line.startswith((".param dr=", ".csparam")))
    return ("start of the density deck on a stand-in\n.include cells.spice\n" + parameters +
            ".subckt stand_in_top d g\nXota1 d g d g pbx_ota1\n.ends\nVd d 0 1\nVg g 0 1\nXdut d g stand_in_top\n" + control + "\nprint @m.xdut.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]\nquit 0\n.endc\n.end\n")


def run_start(folder, root, netlist_text, netlist_word="cells.spice"):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist_text)
    (folder / "run.sp").write_text(deck_start(root, netlist_word))
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture
def clone(tmp_path):
    """The project seen from a folder whose path has capitals, as a clone in CapTest would be."""
    place = tmp_path / "CapTest" / "PanBrix"
    place.parent.mkdir()
    place.symlink_to(ROOT, target_is_directory=True)
    return place


def test_deck_start_from_a_folder_with_capitals(clone):
    code, log = run_start(clone.parent / "Run" / "Tt_Dr_0", clone, STAND_IN.format(devices=PAIR))
    assert code == 0, log
    assert not ERROR.search(log), log
    assert re.search(r"^offset_fingers = 1\.0", log, re.MULTILINE), log
    assert re.search(r"delvto\] = 2\.0+e-03", log), log


def test_deck_start_with_trim_checks_netlist_path(clone):
    folder = clone.parent / "Trim_Check" / "Case"
    netlist = folder / "cells.spice"
    code, log = run_start(folder, clone, STAND_IN.format(devices=PAIR), netlist_word=str(netlist))
    assert code == 0, log
    assert re.search(r"^offset_fingers = 1\.0", log, re.MULTILINE), log


def test_every_finger_moves(clone):
    fingers_text = "Xa d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt\nXb 0 g1 d1 0 sky130_fd_pr__nfet_01v8_lvt\n" + PAIR
    code, log = run_start(clone.parent / "Run", clone, STAND_IN.format(devices=fingers_text))
    assert code == 0, log
    assert re.search(r"^offset_fingers = 3\.0", log, re.MULTILINE), log


def test_no_finger_stops_the_run(clone):
    code, log = run_start(clone.parent / "Run", clone, STAND_IN.format(devices=PAIR.replace("g1", "g3")))
    assert code != 0
    assert re.search(r"^Error: the 2 mV offset moved 0 of 1 fingers", log, re.MULTILINE), log


def test_finger_missing_from_the_circuit_stops_the_run(clone):
    # the netlist that the lookup reads names a device that the simulated circuit lacks
    folder = clone.parent / "Run"
    other = clone.parent / "other.spice"
    other.write_text(STAND_IN.format(devices=PAIR.replace("Xm1", "Xm9")))
    code, log = run_start(folder, clone, STAND_IN.format(devices=PAIR), netlist_word=str(other))
    assert code != 0
    assert "Error: the 2 mV offset moved 0 of 1 fingers" in log, log
