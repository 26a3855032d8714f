#!/usr/bin/env python3
"""Curves of the datasheet from one sign-off run: python3 scripts/datasheet_plots.py SPEC_DIR OUT_DIR"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from panbrix import model, model_bench, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODEL_SWEEP_OHM = np.arange(-18, 19, 2)
MODEL_CLOCKS = 4096


def figure(spec, bench, folder, name):
    text = (spec / bench / folder / ("post.log" if bench == "density" else "command.log")).read_text()
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise SystemExit(f"{bench}/{folder} printed no {name}")
    return float(match.group(1))


def density_plot(spec, out, work):
    params = model.read_parameters(spec / "model" / "tt" / "params.txt")
    line = [model.run(params, work / "sweep", MODEL_CLOCKS, dr_ohm=dr, settle_clocks=16).mean() for dr in MODEL_SWEEP_OHM]
    points = [(dr, figure(spec, "density", f"tt_dr_{dr}", "density")) for dr in (-3, 0, 3)]
    ideal = 0.5 + MODEL_SWEEP_OHM / 40
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, height_ratios=(2, 1))
    top.plot(MODEL_SWEEP_OHM, ideal, color="0.7", lw=1, label="ideal, 0.5 + dR/40")
    top.plot(MODEL_SWEEP_OHM, line, "-", label=f"model, {MODEL_CLOCKS} clocks")
    top.plot(*zip(*points), "o", label="transistors, 256 clocks")
    top.set_ylabel("ones-density")
    top.set_title("Ones-density at tt, code 64", fontsize=10)
    top.legend(fontsize=8)
    bottom.plot(MODEL_SWEEP_OHM, 1e3 * (np.array(line) - ideal), "-")
    bottom.plot([dr for dr, _ in points], [1e3 * (value - (0.5 + dr / 40)) for dr, value in points], "o")
    bottom.set_ylabel("error (1e-3)")
    bottom.set_xlabel("arm change dR (Ohm)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "datasheet_density.png", dpi=100)
    plt.close()


def spectrum_plot(spec, out):
    bits = model.read_bits(spec / "model" / "tt" / "sndr" / "bits.txt", model_bench.SNDR_CLOCKS)
    samples = spectrum.bipolar(bits)
    power = spectrum.power_spectrum(samples)
    # full scale is a +/-1 sine, whose lobe sums to N/4
    level = 10 * np.log10(power / (samples.size / 4) + 1e-30)
    frequency = np.arange(power.size) * 1e6 / samples.size
    sndr = figure(spec, "model", "tt", "sndr_db")
    plt.figure(figsize=(5, 3.2))
    plt.semilogx(frequency[1:], level[1:], lw=0.6)
    plt.axvline(1e3, color="0.5", ls="--", lw=0.8)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("power per bin (dBFS)")
    plt.title(f"Model at tt, 3.8 Ohm at 503 Hz, SNDR {sndr:.1f} dB in 1 kHz", fontsize=9)
    plt.ylim(-180, 0)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "datasheet_spectrum.png", dpi=100)
    plt.close()


def trim_plot(spec, out):
    plt.figure(figsize=(5, 3.2))
    for corner, style in zip(CORNERS, ("-", "-", ":", "-")):
        params = model.read_parameters(spec / "model" / corner / "params.txt")
        plt.plot(range(128), np.array(params.itrim) / params.bridge_current_per_ohm(), style, label=corner)
    plt.xlabel("trim code")
    plt.ylabel("trim as arm change (Ohm)")
    plt.title("Trim transfer from the block simulations", fontsize=10)
    plt.legend(fontsize=8)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    plt.savefig(out / "datasheet_trim.png", dpi=100)
    plt.close()


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])
    work = Path("build/plots")
    work.mkdir(parents=True, exist_ok=True)
    density_plot(spec, out, work)
    spectrum_plot(spec, out)
    trim_plot(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
