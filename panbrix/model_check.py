"""The model against one whole-macro run at an arm change and supply ripple of the run's choosing."""

import os
import sys

from panbrix import blocks, model, model_bench, runs
from panbrix.waveform import WaveformError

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
    bits = model_bench.model_density(params, temp, folder / "model", dr_ohm=dr_ohm)
    if ripple_mv:
        bits = model_bench.ripple_density(params, temp, folder / "model_ripple", bits.count_start, dr_ohm=dr_ohm,
                                          ripple_v=1e-3 * ripple_mv, ripple_hz=ripple_hz)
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
