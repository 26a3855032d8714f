"""OTA2's CMFB loop, opened at the gates of its triode sense pair, on the schematic or the extraction."""

import sys
from pathlib import Path

from panbrix import runs
from panbrix.blocks import BlockError, read_figures
from panbrix.fingers import FingerError, subckt
from panbrix.merge import MergeError, is_mos, parameters

SENSE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
SENSE_W = 0.5
SENSE_L = 3.5
OPEN_PORTS = "VDD VSS INP INN OUTP OUTN SENSEP SENSEN RST IB VCM"
FIGURES = ["ota2_idd_ua", "out_cm_v", "out_cm_err_mv", "out_diff_mv", "ib_node_v", "ib_ua",
           "cm_pm_deg", "cm_fc_mhz", "cm_loop_db", "a1", "int_dc_gain_db", "ff_pole_mhz",
           "cin_diff_ff", "gm2_us", "gm2_large_over_small", "gm2_swing_ratio"]


class LoopError(Exception):
    pass


def subcircuit(text, name):
    """Port names and body lines of one subcircuit, continuation lines joined."""
    try:
        return subckt(text, name)
    except FingerError as error:
        raise LoopError(str(error)) from error


def is_sense(words):
    if not is_mos(words) or words[5].lower() != SENSE_MODEL:
        return False
    try:
        values = parameters(words[6:])
    except MergeError as error:
        raise LoopError(str(error)) from error
    return abs(values.get("l", 0) - SENSE_L) < 1e-3 and abs(values.get("w", 0) - SENSE_W) < 1e-3


def open_loop(text):
    """pbx_ota2_open: pbx_ota2 with the sense gates on SENSEP and SENSEN instead of the outputs.

    The schematic keeps the sense gates as ports of pbx_ota2_core. In an extraction the two sense
    devices are found by model and size, and exactly one must have its gate on each output.
    """
    ports, body = subcircuit(text, "pbx_ota2")
    if any(words[-1].lower() == "pbx_ota2_core" for words in body):
        return (f".subckt pbx_ota2_open {OPEN_PORTS}\n"
                f"Xcore {OPEN_PORTS} pbx_ota2_core\n.ends pbx_ota2_open\n")
    if [port.upper() for port in ports] != "VDD VSS INP INN OUTP OUTN RST IB VCM".split():
        raise LoopError(f"pbx_ota2 has ports {' '.join(ports)}")
    moved = {"OUTP": 0, "OUTN": 0}
    lines = []
    for words in body:
        if is_sense(words) and words[2].upper() in moved:
            output = words[2].upper()
            moved[output] += 1
            words = words[:2] + ["SENSE" + output[3:]] + words[3:]
        lines.append(" ".join(words))
    if moved != {"OUTP": 1, "OUTN": 1}:
        raise LoopError(f"sense devices with their gate on OUTP and OUTN: {moved['OUTP']} and {moved['OUTN']}, one each expected")
    return f".subckt pbx_ota2_open {OPEN_PORTS}\n" + "\n".join(lines) + "\n.ends pbx_ota2_open\n"


def main():
    try:
        header, netlist, folder, _, _ = runs.environment()
        opened = folder / "netlist_open.spice"
        opened.write_text(f".include {netlist}\n" + open_loop(Path(netlist).read_text()))
        log = runs.run_ngspice(folder / "loop", runs.deck_text("ota2_loop", header, opened))
        figures = read_figures(log, FIGURES)
    except (OSError, LoopError, BlockError, runs.RunError) as error:
        print(f"ota2_loop: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
