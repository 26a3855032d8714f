"""The model at one corner: SNDR, and its ones-density against a transistor run."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

from panbrix import blocks, density, model, runs, spectrum
from panbrix.waveform import WaveformError

SNDR_CLOCKS = 1 << 17
SNDR_SETTLE_CLOCKS = 256
RATE_HZ = 1e6
BAND_HZ = 1e3
TONE_HZ = 503.0
TONE_OHM = 3.8
AGREEMENT_OHM = 3.0

# OTA1's offset and flicker for the review case, twice the bench's 2 mV and the block's own
# flicker, which covers the worst of the eight mismatch samples of the ota1_offset bench
REVIEW_SCALE = 2.0


def sndr(params, temp, folder, bridge_noise=False, **settings):
    bits = model.run(params, folder, SNDR_CLOCKS, tone_ohm=TONE_OHM, tone_hz=TONE_HZ, code=64,
                     bridge_noise=bridge_noise, settle_clocks=SNDR_SETTLE_CLOCKS, seed=7, temp=temp, **settings)
    (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    return spectrum.sndr_db(spectrum.bipolar(bits), RATE_HZ, BAND_HZ, TONE_HZ)


def model_density(params, temp, folder):
    """The transistor bench's sequence: reset, four clocks, then 256 counted clocks."""
    bits = model.run(params, folder, density.COUNT_CLOCKS, dr_ohm=AGREEMENT_OHM, code=64,
                     settle_clocks=density.SETTLE_CLOCKS, seed=3, temp=temp)
    return float(bits.mean())


def review_parameters(params):
    return dataclasses.replace(params, vos1=REVIEW_SCALE * params.vos1, vn1_corner_hz=REVIEW_SCALE * params.vn1_corner_hz)


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        model.write_parameters(folder / "params.txt", params)
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor = pool.submit(runs.macro_density, folder / "transistor", header, netlist, AGREEMENT_OHM, 64)
            figures = {
                "sndr_db": sndr(params, temp, folder / "sndr"),
                "sndr_bridge_db": sndr(params, temp, folder / "sndr_bridge", bridge_noise=True),
                "sndr_review_db": sndr(review_parameters(params), temp, folder / "sndr_review"),
                "model_density": model_density(params, temp, folder / "agreement"),
            }
            transistor_figures = transistor.result()
    except (runs.RunError, WaveformError, model.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["transistor_density"] = transistor_figures["density"]
    figures["agreement"] = abs(figures["model_density"] - figures["transistor_density"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for field in dataclasses.fields(params):
        value = getattr(params, field.name)
        if isinstance(value, float):
            print(f"param_{field.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
