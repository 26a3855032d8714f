"""SNDR of the model against supply ripple at one corner, and the table of a recorded sweep.

python3 -m panbrix.ripple                      the sweep, as a command bench at signoff's corner
python3 -m panbrix.ripple table LOGS RUN       doc/ripple.md from one command.log a corner in LOGS
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from panbrix import blocks, model, model_bench, runs
from panbrix.waveform import WaveformError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
AMPLITUDES_V = (10e-3, 20e-3)

# Just off fs/5, fs/2, fs and 2 fs, so that each alias lands 1 kHz or less from DC, and a log
# grid from 50 kHz to 3 MHz. Its ends are moved 0.2 kHz off fs/20 and 3 fs, whose aliases would
# fall on DC, which the SNDR leaves out.
ALIASES_HZ = (200.2e3, 500.2e3, 1000.2e3, 2000.2e3)
GRID_HZ = (50.2e3, 78.9e3, 124.6e3, 196.7e3, 310.4e3, 490.1e3, 773.6e3, 1221.1e3, 1927.6e3, 2999.8e3)
# Ripple just above the band puts a sideband of the 503 Hz tone inside it, because the DAC's
# references follow the supply through their pole and the bridge follows it at once.
BAND_EDGE_HZ = (0.7e3, 1.5e3, 5.1e3)
FREQUENCIES_HZ = tuple(sorted(BAND_EDGE_HZ + ALIASES_HZ + GRID_HZ))

SNDR_LIMIT_DB = 66.0
# Runs that differ only numerically scatter by about this much, so a smaller loss is no loss.
SCATTER_DB = 0.5
FIGURE = re.compile(r"^sndr_db_(\d+)mv_(\d+)p(\d)khz = (\S+)\s*$")


def case_name(amplitude, frequency):
    kilohertz = f"{frequency / 1e3:.1f}".replace(".", "p")
    return f"{amplitude * 1e3:.0f}mv_{kilohertz}khz"


def sweep(params, temp, folder, at_once=None, amplitudes=AMPLITUDES_V, frequencies=FREQUENCIES_HZ):
    """SNDR of every amplitude and frequency, keyed by (amplitude, frequency)."""
    cases = [(amplitude, frequency) for amplitude in amplitudes for frequency in frequencies]
    with ThreadPoolExecutor(max_workers=at_once or runs.workers(len(cases))) as pool:
        jobs = {case: pool.submit(model_bench.sndr, params, temp, folder / case_name(*case),
                                  ripple_v=case[0], ripple_hz=case[1])
                for case in cases}
        return {case: job.result() for case, job in jobs.items()}


def worst(results, amplitude):
    """Frequency and SNDR of the lowest SNDR at one amplitude."""
    at_amplitude = [(frequency, value) for (level, frequency), value in results.items() if level == amplitude]
    if not at_amplitude:
        raise ValueError(f"no result at {amplitude * 1e3:g} mV")
    return min(at_amplitude, key=lambda entry: entry[1])


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        clean = model_bench.sndr(params, temp, folder / "clean")
        results = sweep(params, temp, folder)
    except (runs.RunError, WaveformError, model.ModelError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db_clean = {clean:.2f}")
    for (amplitude, frequency), value in results.items():
        print(f"sndr_db_{case_name(amplitude, frequency)} = {value:.2f}")
    for amplitude in AMPLITUDES_V:
        frequency, value = worst(results, amplitude)
        print(f"worst_hz_{amplitude * 1e3:.0f}mv = {frequency:.0f}")
        print(f"worst_sndr_db_{amplitude * 1e3:.0f}mv = {value:.2f}")
    return 0


# table of a recorded sweep

def read_log(path):
    """SNDR by (amplitude in V, frequency in Hz), and the SNDR without ripple."""
    results, clean = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("sndr_db_clean = "):
            clean = float(line.split("=")[1])
        match = FIGURE.match(line)
        if match:
            amplitude = int(match.group(1)) * 1e-3
            frequency = (int(match.group(2)) + int(match.group(3)) / 10) * 1e3
            results[(amplitude, frequency)] = float(match.group(4))
    expected = {(amplitude, frequency) for amplitude in AMPLITUDES_V for frequency in FREQUENCIES_HZ}
    if clean is None or set(results) != expected:
        raise ValueError(f"{path} does not hold the whole sweep")
    return clean, results


def allowed_ripple(clean, sndr, amplitude, limit=SNDR_LIMIT_DB):
    """Peak ripple at which the SNDR reaches the limit, taking the ripple's noise to grow as its square.

    Returns infinity where the ripple costs less than the runs' own scatter.
    """
    total = 10 ** (-sndr / 10)
    own = 10 ** (-clean / 10)
    allowed = 10 ** (-limit / 10)
    if allowed <= own:
        raise ValueError(f"the SNDR without ripple, {clean:.1f} dB, is already below {limit:g} dB")
    added = total - own
    if clean - sndr < SCATTER_DB:
        return np.inf
    return amplitude * np.sqrt((allowed - own) / added)


def table(logs, run):
    corners = {corner: read_log(Path(logs) / f"{corner}.log") for corner in CORNERS}
    lines = [
        "<!-- generated by python3 -m panbrix.ripple table from a recorded run; do not edit -->",
        "# SNDR against supply ripple",
        "",
        f"Model figures from the {run} (`make ripple`), with each corner's parameters from its own block simulations "
        "(every analog block extracted). The supply carries a sine of the given peak "
        "in the bridge, feedback DAC and trim currents, and the SNDR is read as in the sndr row "
        f"(2^17 clocks, 3.8 Ohm at 503 Hz, 2 mV at OTA1's input, bridge noise excluded).",
        "",
        "| ripple (kHz) | " + " | ".join(f"{corner} 10 mV | {corner} 20 mV" for corner in CORNERS) + " |",
        "| --- | " + " | ".join("---" for _ in range(2 * len(CORNERS))) + " |",
        "| none | " + " | ".join(f"{corners[corner][0]:.1f} | {corners[corner][0]:.1f}" for corner in CORNERS) + " |",
    ]
    for frequency in FREQUENCIES_HZ:
        cells = [f"{corners[corner][1][(amplitude, frequency)]:.1f}" for corner in CORNERS for amplitude in AMPLITUDES_V]
        lines.append(f"| {frequency / 1e3:.1f} | " + " | ".join(cells) + " |")

    lines += ["", "## Ripple that keeps 66 dB", "",
              "The largest peak ripple at which every corner keeps the specification's 66 dB, scaled "
              "from the 20 mV run with the ripple's noise power growing as the square of its peak, and "
              f"rounded down to 0.5 mV. Where 20 mV cost less than {SCATTER_DB:g} dB at every corner, "
              "the table says so and gives no limit.", "",
              "| ripple (kHz) | largest peak ripple (mV) | corner |", "| --- | --- | --- |"]
    for frequency in FREQUENCIES_HZ:
        limits = {corner: allowed_ripple(corners[corner][0], corners[corner][1][(AMPLITUDES_V[-1], frequency)],
                                         AMPLITUDES_V[-1]) for corner in CORNERS}
        corner = min(limits, key=limits.get)
        value = limits[corner]
        text = "over 20, no loss seen" if np.isinf(value) else f"{np.floor(2e3 * value) / 2:.1f}"
        lines.append(f"| {frequency / 1e3:.1f} | {text} | {corner if np.isfinite(value) else ''} |")

    worst_cases = [(corners[corner][1][(AMPLITUDES_V[0], frequency)], frequency, corner)
                   for corner in CORNERS for frequency in FREQUENCIES_HZ]
    value, frequency, corner = min(worst_cases)
    lines += ["", f"The lowest SNDR with 10 mV is {value:.1f} dB, at {frequency / 1e3:.1f} kHz and {corner}."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(runs.sweep_command("ripple", __doc__, main, table, (OSError, ValueError)))
