"""The model at one corner: SNDR with and without supply ripple, gain, input range, and agreement with transistors."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

from panbrix import blocks, density, input_range, model, runs, spectrum
from panbrix.waveform import WaveformError

SNDR_CLOCKS = 1 << 17
SNDR_SETTLE_CLOCKS = 256
RATE_HZ = 1e6
BAND_HZ = 1e3
TONE_HZ = 503.0
TONE_OHM = 3.8
AGREEMENT_OHM = 3.0

# 10 mV of supply ripple at the frequency with the lowest SNDR in the ripple sweep
RIPPLE_V = 10e-3
RIPPLE_HZ = 1.5e3
# first counted clock edge of the density bench, where its ripple has run since t = 0
TRANSISTOR_COUNT_START = 21e-6

RANGE_OHM = input_range.LINE_OHM + input_range.EDGE_OHM

# OTA1's offset and flicker for the review case, twice the bench's 2 mV and the block's own
# flicker, which covers the worst of the eight mismatch samples of the ota1_offset bench
REVIEW_SCALE = 2.0


def sndr(params, temp, folder, bridge_noise=False, **settings):
    bits = model.run(params, folder, SNDR_CLOCKS, tone_ohm=TONE_OHM, tone_hz=TONE_HZ, code=64,
                     bridge_noise=bridge_noise, settle_clocks=SNDR_SETTLE_CLOCKS, seed=7, temp=temp, **settings)
    (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    return spectrum.sndr_db(spectrum.bipolar(bits), RATE_HZ, BAND_HZ, TONE_HZ)


def model_density(params, temp, folder, dr_ohm=AGREEMENT_OHM, **settings):
    """The transistor bench's sequence: reset, four clocks, then 256 counted clocks."""
    return model.run(params, folder, density.COUNT_CLOCKS, dr_ohm=dr_ohm, code=64,
                     settle_clocks=density.SETTLE_CLOCKS, seed=3, temp=temp, **settings)


def ripple_density(params, temp, folder, count_start, dr_ohm=AGREEMENT_OHM, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """The same with the ripple in the phase that the density bench gives it at its counted clocks."""
    return model_density(params, temp, folder, dr_ohm=dr_ohm, ripple_v=ripple_v, ripple_hz=ripple_hz,
                         ripple_origin=count_start - TRANSISTOR_COUNT_START)


def review_parameters(params):
    return dataclasses.replace(params, vos1=REVIEW_SCALE * params.vos1, vn1_corner_hz=REVIEW_SCALE * params.vn1_corner_hz)


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        model.write_parameters(folder / "params.txt", params)
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor = pool.submit(runs.macro_density, folder / "transistor", header, netlist, AGREEMENT_OHM, 64)
            agreement = model_density(params, temp, folder / "agreement")
            rippled = ripple_density(params, temp, folder / "agreement_ripple", agreement.count_start)
            measured = input_range.densities(params, temp, folder / "range", RANGE_OHM)
            figures = {
                "sndr_db": sndr(params, temp, folder / "sndr"),
                "sndr_bridge_db": sndr(params, temp, folder / "sndr_bridge", bridge_noise=True),
                "sndr_review_db": sndr(review_parameters(params), temp, folder / "sndr_review"),
                "sndr_ripple_db": sndr(params, temp, folder / "sndr_ripple", ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ),
                "model_density": float(agreement.mean()),
                "model_density_ripple": float(rippled.mean()),
                "gain": input_range.gain(measured),
                "range_deviation": input_range.range_deviation(measured),
            }
            transistor_figures = transistor.result()
    except (runs.RunError, WaveformError, model.ModelError, input_range.RangeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["transistor_density"] = transistor_figures["density"]
    figures["agreement"] = abs(figures["model_density"] - figures["transistor_density"])
    figures["ripple_density_shift"] = figures["model_density_ripple"] - figures["model_density"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if isinstance(value, float):
            print(f"param_{field.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
