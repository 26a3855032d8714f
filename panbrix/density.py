"""Ones-density, integrator swings and bitstream of a whole-macro transient run."""

import os
import sys
from pathlib import Path

import numpy as np

from panbrix.waveform import WaveformError, crossings, peak_abs, read_wrdata, sample

SETTLE_CLOCKS = 4
COUNT_CLOCKS = 256
BS_DELAY_LIMIT = 100e-9
FULL_SCALE_OHM = 20.0

# The comparator and the flops resolve within about 2 ns of a clock edge, later at ss_cold. A
# time step much longer than that lets Newton land a latch in either state, so a run with one is
# refused. A PULSE clock source did it by losing the breakpoint at the end of its ramp.
EDGE_WINDOW = 2e-9
EDGE_STEP_LIMIT = 0.5e-9

COLUMNS = ["time", "clk", "bs", "int_rst", "v1p", "v1n", "v2p", "v2n", "dr"]

# V2's common mode is judged clock by clock, so that the comparator's kickback at each edge
# averages out, against its mean over the last clocks of the run.
CM_FINAL_CLOCKS = 32


def ideal_density(dr_ohm):
    return 0.5 + dr_ohm / (2 * FULL_SCALE_OHM)


def edge_steps(time, clock, level, window=EDGE_WINDOW):
    """Clock edges (both ways) and the longest time step across each one or in the window after it."""
    edges = np.sort(np.concatenate([crossings(time, clock, level, rising=True),
                                    crossings(time, clock, level, rising=False)]))
    steps = np.diff(time)
    longest = np.empty_like(edges)
    for index, edge in enumerate(edges):
        touching = (time[1:] > edge) & (time[:-1] < edge + window)
        longest[index] = steps[touching].max()
    return edges, longest


def check_edge_steps(time, clock, level):
    edges, longest = edge_steps(time, clock, level)
    if edges.size and longest.max() > EDGE_STEP_LIMIT:
        worst = int(np.argmax(longest))
        raise WaveformError(f"a {longest[worst] * 1e9:.3g} ns time step at the clock edge at "
                            f"{edges[worst] * 1e6:.4f} us, where a latch may resolve inside one step")


def clock_level(columns):
    """The logic threshold, halfway between the clock's rails."""
    clock = columns["clk"]
    return 0.5 * (clock.max() + clock.min())


def release(columns, level):
    """The one instant at which INT_RST falls."""
    releases = crossings(columns["time"], columns["int_rst"], level, rising=False)
    if releases.size != 1:
        raise WaveformError(f"the integrators leave reset {releases.size} times, once expected")
    return releases[0]


def count_window(columns, settle=SETTLE_CLOCKS, count=COUNT_CLOCKS):
    """Rising clock edges of the counted window and the bits at them.

    The window starts after the integrators leave reset and `settle` more rising edges
    have passed. bs changes on the falling edge, so it is read at the rising edges.
    """
    time, clock = columns["time"], columns["clk"]
    level = clock_level(columns)
    if clock.max() - clock.min() < 0.5:
        raise WaveformError("the clock does not toggle")
    check_edge_steps(time, clock, level)
    released = release(columns, level)
    edges = crossings(time, clock, level, rising=True)
    edges = edges[edges > released]
    if edges.size < settle + count:
        raise WaveformError(f"{edges.size} rising edges after reset, {settle + count} needed")
    window = edges[settle:settle + count]

    # bs may only move at a falling edge, or the bits read at rising edges are wrong. The
    # limit is two-sided because a coarsely sampled bs can cross a hair before the clock does.
    falling = crossings(time, clock, level, rising=False)
    moves = np.concatenate([crossings(time, columns["bs"], level, rising=True),
                            crossings(time, columns["bs"], level, rising=False)])
    moves = moves[(moves > window[0]) & (moves < window[-1])]
    for instant in moves:
        if falling.size == 0 or np.min(np.abs(falling - instant)) > BS_DELAY_LIMIT:
            raise WaveformError(f"bs moves at {instant * 1e6:.3f} us, away from a falling clock edge")

    bits = sample(time, columns["bs"], window) > level
    return window, bits


def clock_means(time, value, edges):
    """Time-weighted mean of value over each interval between consecutive edges."""
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at_edges = np.interp(edges, time, charge)
    return np.diff(at_edges) / np.diff(edges)


def cm_settle(columns, final_clocks=CM_FINAL_CLOCKS):
    """Largest |one-clock mean of V2's common mode - its final mean| from the release on.

    The first clock is the one in which INT_RST falls, and the final mean is that of the last
    final_clocks whole clocks of the run.
    """
    time, clock = columns["time"], columns["clk"]
    level = clock_level(columns)
    edges = crossings(time, clock, level, rising=True)
    before = edges[edges <= release(columns, level)]
    if before.size == 0:
        raise WaveformError("no rising clock edge before the release of the integrators")
    edges = edges[edges >= before[-1]]
    if edges.size < final_clocks + 2:
        raise WaveformError(f"{edges.size - 1} clocks after the release, {final_clocks + 1} needed")
    means = clock_means(time, 0.5 * (columns["v2p"] + columns["v2n"]), edges)
    final = means[-final_clocks:].mean()
    return float(np.abs(means - final).max())


def measure(columns):
    window, bits = count_window(columns)
    time = columns["time"]
    start, stop = window[0], window[-1]
    dr_ohm = float(np.median(columns["dr"]))
    density = float(bits.mean())
    int1 = peak_abs(time, columns["v1p"] - columns["v1n"], start, stop)
    int2 = peak_abs(time, columns["v2p"] - columns["v2n"], start, stop)
    return {
        "density": density,
        "error": abs(density - ideal_density(dr_ohm)),
        "int1_mv": 1e3 * int1,
        "int2_mv": 1e3 * int2,
        "v2_cm_settle_mv": 1e3 * cm_settle(columns),
    }


# Two runs of one case agree when their ones-density is within one bit of 256 and each swing within
# 10 mV, and a whole set of cases does when the ones-density moves no same way in every dR case
# at a corner.
AGREE_DENSITY = 1 / COUNT_CLOCKS
AGREE_SWING_MV = 10.0


def compare(pairs):
    """Rows (case, figures of the reference run, figures of the other) and the reasons they disagree.

    pairs maps a case name, whose corner is the first word, to the two density.dat files.
    """
    rows, faults, shifts = [], [], {}
    for case, (reference_path, other_path) in sorted(pairs.items()):
        reference = measure(read_wrdata(reference_path, COLUMNS))
        other = measure(read_wrdata(other_path, COLUMNS))
        rows.append((case, reference, other))
        shift = other["density"] - reference["density"]
        if abs(shift) > AGREE_DENSITY + 1e-9:
            faults.append(f"{case}: ones-density {other['density']:.5f} against {reference['density']:.5f}")
        for name in ("int1_mv", "int2_mv"):
            if abs(other[name] - reference[name]) > AGREE_SWING_MV:
                faults.append(f"{case}: {name} {other[name]:.1f} against {reference[name]:.1f}")
        shifts.setdefault(case.split()[0], []).append(shift)
    for corner, values in shifts.items():
        if len(values) > 1 and (all(value > 1e-9 for value in values) or all(value < -1e-9 for value in values)):
            faults.append(f"{corner}: the ones-density moves the same way in all {len(values)} cases")
    return rows, faults


def paired_cases(folder, parameter):
    """{case: (run with parameter 0, run with parameter 1)} from signoff's run folders of one bench."""
    pairs = {}
    for one in sorted(Path(folder).glob(f"*_{parameter}_1")):
        zero = one.with_name(one.name[:-1] + "0")
        if not zero.is_dir():
            raise WaveformError(f"{one.name} has no run with {parameter} = 0 beside it")
        case = one.name[:-len(f"_{parameter}_1")].replace("_dr_", " dR=")
        pairs[case] = (zero / "density.dat", one / "density.dat")
    if not pairs:
        raise WaveformError(f"no run with {parameter} = 1 in {folder}")
    return pairs


def compare_main(folder, parameter):
    try:
        rows, faults = compare(paired_cases(folder, parameter))
    except (OSError, WaveformError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(f"| case | ones-density, {parameter} = 0 against 1 | first integrator (mV) | second integrator (mV) |")
    print("| --- | --- | --- | --- |")
    for case, zero, one in rows:
        print(f"| {case} | {zero['density']:.5f} against {one['density']:.5f} | {zero['int1_mv']:.1f} against {one['int1_mv']:.1f} "
              f"| {zero['int2_mv']:.1f} against {one['int2_mv']:.1f} |")
    for fault in faults:
        print(f"disagree: {fault}")
    print("agree" if not faults else f"{len(faults)} disagreements")
    return 1 if faults else 0


def main(argv):
    if len(argv) == 4 and argv[1] == "compare":
        return compare_main(argv[2], argv[3])
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("density: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, "density.dat")
    try:
        figures = measure(read_wrdata(path, COLUMNS))
    except WaveformError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
