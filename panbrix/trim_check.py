"""Trim search at one corner, then the transistor macro at each code it finds.

Until the real-number model exists, the search runs on the ideal loop of panbrix.loop. The
loop's inputs are the feedback DAC and trim ladder currents simulated at this corner with
both bridge nodes held at VDD/2, and the bridge current computed from its four arms.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from panbrix import density, trim
from panbrix.blocks import BlockError, include_lines, run_ngspice, simulated_currents
from panbrix.loop import IdealLoop
from panbrix.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OFFSETS_OHM = (-12.0, -7.5, 0.0, 7.5, 12.0)
ARM_OHM = 3500.0

class CheckError(Exception):
    pass


def bridge_current(vdd, dr_ohm, arm=ARM_OHM):
    """Differential current of the bridge into two nodes held at VDD/2."""
    return 2 * vdd * dr_ohm / (arm**2 - dr_ohm**2)


def find_codes(vdd, dac, trim_current):
    """Code and residual arm change of each bridge offset on the ideal loop."""
    full_scale = 0.5 * (dac[0] - dac[1])
    if full_scale <= 0:
        raise CheckError("the feedback DAC current has the wrong sign")
    dac_mid = 0.5 * (dac[0] + dac[1])
    per_ohm = bridge_current(vdd, 1.0) - bridge_current(vdd, 0.0)
    results = []
    for offset in OFFSETS_OHM:
        loop = IdealLoop()

        def normalised(code, offset=offset):
            return (bridge_current(vdd, offset) + trim_current[code] + dac_mid) / full_scale

        found = trim.search(trim.loop_reader(loop, normalised))
        residual = (bridge_current(vdd, offset) + trim_current[found.code] + dac_mid) / per_ohm
        results.append((offset, found.code, residual))
    return results


def macro_deck(header, netlist, offset, code):
    bench = (ROOT / "benches" / "density.spice").read_text()
    bench = bench.replace("$ROOT", str(ROOT))
    # the deck looks up OTA1's input fingers in the netlist that signoff gives a deck run
    if " cells.spice " not in bench:
        raise CheckError("the density deck no longer names cells.spice")
    bench = bench.replace(" cells.spice ", f" {netlist} ")
    body = bench.split("\n", 1)[1]
    head, tail = body.rsplit(".end", 1)
    body = head + f".param dr={offset} code={code}\n.end" + tail
    return include_lines(header, netlist, "trim check") + body


def case_name(offset):
    return ("m" if offset < 0 else "p") + f"{abs(offset):g}".replace(".", "p")


def check_case(folder, header, netlist, offset, code):
    run_ngspice(folder, macro_deck(header, netlist, offset, code))
    figures = density.measure(read_wrdata(folder / "density.dat", density.COLUMNS))
    return abs(figures["density"] - 0.5), figures


def workers(cases, cores=None):
    """Macro runs at once at one corner.

    signoff runs the four corners at once, so each corner gets a quarter of the cores. With more
    ngspice runs than cores every run took up to twice the CPU time an iteration.
    """
    cores = cores or os.cpu_count() or 1
    return max(1, min(cases, cores // 4))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim_check: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        dac, trim_current = simulated_currents(folder / "currents", header, netlist, vdd, "trim check")
        cases = find_codes(vdd, dac, trim_current)
        with ThreadPoolExecutor(max_workers=workers(len(cases))) as pool:
            runs = [pool.submit(check_case, folder / case_name(offset), header, netlist, offset, code) for offset, code, _ in cases]
            checked = [run.result() for run in runs]
    except (CheckError, BlockError, WaveformError) as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 1

    for (offset, code, residual), (error, figures) in zip(cases, checked):
        name = case_name(offset)
        print(f"code_{name} = {code}")
        print(f"ideal_residual_ohm_{name} = {residual:.4f}")
        print(f"density_{name} = {figures['density']:.6g}")
        print(f"int1_mv_{name} = {figures['int1_mv']:.4g}")
    print(f"density_error = {max(error for error, _ in checked):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
