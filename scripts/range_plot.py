#!/usr/bin/env python3
"""Input range curve of the datasheet from a recorded range sweep: python3 scripts/range_plot.py LOGS RUN OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from panbrix import input_range  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    logs, run, out = Path(argv[1]), argv[2], Path(argv[3])
    try:
        corners = {corner: input_range.corner_densities(input_range.read_log(logs / f"{corner}.log"))
                   for corner in input_range.CORNERS}
    except (OSError, input_range.RangeError) as error:
        print(f"range_plot: {error}", file=sys.stderr)
        return 1

    offsets = np.array(input_range.SWEEP_OHM)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True, height_ratios=(2, 1))
    top.plot(offsets, 0.5 + offsets / 40, color="0.7", lw=1, label="ideal, 0.5 + dR/40")
    # ss_cold and ss_hot lie on top of each other, so one of them is dotted
    for (corner, measured), style in zip(corners.items(), ("-", "-", ":", "-")):
        found = input_range.deviations(measured)
        label = f"{corner}, gain {input_range.gain(measured):.3f}"
        top.plot(offsets, [measured[offset] for offset in offsets], style, lw=1, label=label)
        bottom.plot(offsets, [1e3 * found[offset] for offset in offsets], style, lw=1)
    for edge in input_range.EDGE_OHM:
        bottom.axvline(edge, color="0.6", ls=":", lw=0.8)
    top.set_ylabel("ones-density")
    top.set_title(f"Model, code 64, {input_range.CLOCKS} clocks a point ({run})", fontsize=8)
    top.legend(fontsize=7)
    bottom.set_ylabel("from own line (1e-3)")
    bottom.set_xlabel("arm change dR (Ohm)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out, dpi=100)
    plt.close()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
