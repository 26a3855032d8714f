"""Gain, input range and overload recovery of the model at one corner, and the table of a recorded run.

python3 -m panbrix.input_range                  the sweep, as a command bench at signoff's corner
python3 -m panbrix.input_range table LOGS RUN   doc/input_range.md from one command.log a corner in LOGS
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from panbrix import blocks, model, runs
from panbrix.waveform import WaveformError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SWEEP_OHM = tuple(float(value) for value in range(-20, 21))
LINE_OHM = (-3.0, 3.0)
EDGE_OHM = (-16.0, 16.0)
FULL_SCALE_OHM = 20.0

# 8192 counted clocks put the counting error of a density under 3e-4, against a row of 0.02.
CLOCKS = 8192
SETTLE_CLOCKS = 256

# overload: +20 Ohm for OVERLOAD_CLOCKS, then 0 Ohm until the record ends
OVERLOAD_OHM = 20.0
OVERLOAD_CLOCKS = 1024
RECOVERY_CLOCKS = 1024
SWING_LIMIT_V = 0.4

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")


class RangeError(Exception):
    pass


def case_name(offset):
    return ("m" if offset < 0 else "p") + f"{abs(offset):g}".replace(".", "p")


def densities(params, temp, folder, offsets, at_once=1):
    """Ones-density over CLOCKS at each arm change, keyed by the arm change."""
    def one(offset):
        bits = model.run(params, folder / case_name(offset), CLOCKS, dr_ohm=offset, code=64,
                         settle_clocks=SETTLE_CLOCKS, seed=5, temp=temp)
        return float(bits.mean())

    with ThreadPoolExecutor(max_workers=at_once) as pool:
        jobs = {offset: pool.submit(one, offset) for offset in offsets}
        return {offset: job.result() for offset, job in jobs.items()}


def line(measured, through=LINE_OHM):
    """Slope and intercept of the straight line through the densities at the two arm changes."""
    low, high = through
    if low not in measured or high not in measured or not low < high:
        raise RangeError(f"the line needs densities at {low:g} and {high:g} Ohm")
    slope = (measured[high] - measured[low]) / (high - low)
    if slope <= 0:
        raise RangeError("the density does not rise with the arm change")
    return slope, measured[low] - slope * low


def gain(measured):
    """Density per Ohm over the ideal 1/40, from the line through -3 and +3 Ohm."""
    slope, _ = line(measured)
    return slope * 2 * FULL_SCALE_OHM


def deviations(measured):
    """Density minus the line at every arm change measured."""
    slope, intercept = line(measured)
    return {offset: value - (intercept + slope * offset) for offset, value in measured.items()}


def range_deviation(measured, at=EDGE_OHM):
    """The larger |deviation| from the line at the given arm changes."""
    found = deviations(measured)
    missing = [offset for offset in at if offset not in found]
    if missing:
        raise RangeError(f"no density at {', '.join(f'{offset:g}' for offset in missing)} Ohm")
    return max(abs(found[offset]) for offset in at)


def recovery(trace, step_clock, limit=SWING_LIMIT_V):
    """Clocks after the step until both integrators stay within limit to the end of the record.

    trace holds the peak |V1| and |V2| of each counted clock, and row step_clock is the first clock
    with the new input. A record that ends outside the limit has not recovered.
    """
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 2 or not 0 <= step_clock < trace.shape[0]:
        raise RangeError("the trace does not reach past the step")
    after = trace[step_clock:]
    outside = np.nonzero(np.any(after > limit, axis=1))[0]
    if outside.size and outside[-1] == after.shape[0] - 1:
        raise RangeError(f"the integrators are still outside {limit:g} V at the end of the record")
    return int(outside[-1] + 1) if outside.size else 0


def overload(params, temp, folder):
    """Peaks before the step and the clocks to recover after it."""
    bits = model.run(params, folder, OVERLOAD_CLOCKS + RECOVERY_CLOCKS, dr_ohm=OVERLOAD_OHM, step_ohm=-OVERLOAD_OHM,
                     step_clock=OVERLOAD_CLOCKS, code=64, settle_clocks=SETTLE_CLOCKS, seed=5, temp=temp, trace=True)
    before = bits.trace[:OVERLOAD_CLOCKS].max(axis=0)
    return {"overload_v1_mv": 1e3 * before[0], "overload_v2_mv": 1e3 * before[1],
            "recovery_clocks": recovery(bits.trace, OVERLOAD_CLOCKS)}


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        measured = densities(params, temp, folder, SWEEP_OHM, at_once=runs.workers(len(SWEEP_OHM)))
        figures = {"gain": gain(measured), "range_deviation": range_deviation(measured)}
        figures.update(overload(params, temp, folder / "overload"))
        found = deviations(measured)
    except (runs.RunError, WaveformError, model.ModelError, RangeError) as error:
        print(f"input_range: {error}", file=sys.stderr)
        return 1

    for offset in SWEEP_OHM:
        print(f"density_{case_name(offset)} = {measured[offset]:.6f}")
        print(f"deviation_{case_name(offset)} = {found[offset]:.6f}")
    print(f"gain = {figures['gain']:.4f}")
    print(f"range_deviation = {figures['range_deviation']:.4f}")
    print(f"overload_v1_mv = {figures['overload_v1_mv']:.1f}")
    print(f"overload_v2_mv = {figures['overload_v2_mv']:.1f}")
    print(f"recovery_clocks = {figures['recovery_clocks']}")
    return 0


# table of a recorded run

def read_log(path):
    figures = {}
    for line_text in Path(path).read_text().splitlines():
        match = FIGURE.match(line_text)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = [f"density_{case_name(offset)}" for offset in SWEEP_OHM] + ["gain", "range_deviation", "recovery_clocks",
                                                                        "overload_v1_mv", "overload_v2_mv"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise RangeError(f"{path} lacks {', '.join(missing[:3])}")
    return figures


def corner_densities(figures):
    return {offset: figures[f"density_{case_name(offset)}"] for offset in SWEEP_OHM}


def table(logs, run):
    corners = {corner: read_log(Path(logs) / f"{corner}.log") for corner in CORNERS}
    shown = (-20.0, -16.0, -12.0, 12.0, 16.0, 20.0)
    lines = [
        "<!-- generated by python3 -m panbrix.input_range table from a recorded run; do not edit -->",
        "# Gain and input range",
        "",
        f"Model figures from the {run} (`make range`), with each corner's parameters from its own block simulations "
        f"(every analog block extracted). Every density is counted over {CLOCKS} clocks "
        f"at code 64 after {SETTLE_CLOCKS} settling clocks, with the 2 mV offset at OTA1's input. The gain is "
        "the slope of the line through the corner's own densities at -3 and +3 Ohm, over the ideal 1/40 "
        "per Ohm, and each deviation is the density minus that line.",
        "",
        "| corner | gain | " + " | ".join(f"deviation at {offset:+g} Ohm" for offset in shown)
        + " | peak V1, V2 at +20 Ohm (mV) | clocks to recover |",
        "| --- | --- | " + " | ".join("---" for _ in shown) + " | --- | --- |",
    ]
    for corner, figures in corners.items():
        found = deviations(corner_densities(figures))
        cells = [f"{gain(corner_densities(figures)):.3f}"] + [f"{found[offset]:+.4f}" for offset in shown]
        cells += [f"{figures['overload_v1_mv']:.0f}, {figures['overload_v2_mv']:.0f}", f"{figures['recovery_clocks']:.0f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Recovery counts the clocks after the input steps from +20 to 0 Ohm until both integrators "
              f"stay within {1e3 * SWING_LIMIT_V:.0f} mV, from the peaks of each clock. Peaks and recovery are the "
              "model's: the model clips V2 at v2_max, so the V2 peak is that clip wherever it binds, while OTA2 on "
              "transistors swings well beyond it and comes back more slowly, and on transistors at ss_cold the "
              "integrators are not back within the model's count."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(runs.sweep_command("input_range", __doc__, main, table, (OSError, RangeError)))
