"""The model against one whole-macro run at an arm change and supply ripple of the run's choosing."""

import os
import sys

from panbrix import blocks, density, model, model_bench, runs
from panbrix.waveform import WaveformError

MODEL_SEED = 3


def case_settings(environ):
    """Arm change, ripple peak and ripple frequency that signoff gives this case."""
    try:
        dr_ohm = float(environ["SIGNOFF_DR"])
        ripple_mv = float(environ.get("SIGNOFF_RIPPLE_MV", "0"))
        ripple_hz = float(environ.get("SIGNOFF_RIPPLE_HZ", str(model_bench.RIPPLE_HZ)))
    except KeyError as error:
        raise runs.RunError(f"no {error} in the environment") from error
    except ValueError as error:
        raise runs.RunError(f"case setting is not a number: {error}") from error
    if ripple_mv < 0 or ripple_hz <= 0:
        raise runs.RunError(f"ripple of {ripple_mv} mV at {ripple_hz} Hz")
    return dr_ohm, ripple_mv, ripple_hz


def model_density(params, temp, folder, dr_ohm, ripple_mv, ripple_hz):
    """The density bench's sequence on the model, with the ripple in the deck's phase."""
    common = dict(dr_ohm=dr_ohm, code=64, settle_clocks=density.SETTLE_CLOCKS, seed=MODEL_SEED, temp=temp)
    bits = model.run(params, folder / "model", density.COUNT_CLOCKS, **common)
    if ripple_mv:
        origin = bits.count_start - model_bench.TRANSISTOR_COUNT_START
        bits = model.run(params, folder / "model_ripple", density.COUNT_CLOCKS, ripple_v=1e-3 * ripple_mv,
                         ripple_hz=ripple_hz, ripple_origin=origin, **common)
    return bits


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
        dr_ohm, ripple_mv, ripple_hz = case_settings(os.environ)
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        bits = model_density(params, temp, folder, dr_ohm, ripple_mv, ripple_hz)
        transistor = runs.macro_density(folder / "transistor", header, netlist, dr_ohm, 64,
                                        ripple_mv=ripple_mv, ripple_hz=ripple_hz)
    except (runs.RunError, WaveformError, model.ModelError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1

    figures = {
        "model_density": float(bits.mean()),
        "transistor_density": transistor["density"],
        "agreement": abs(float(bits.mean()) - transistor["density"]),
        "model_int1_mv": 1e3 * bits.peak_v1,
        "model_int2_mv": 1e3 * bits.peak_v2,
        "int1_mv": transistor["int1_mv"],
        "int2_mv": transistor["int2_mv"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
