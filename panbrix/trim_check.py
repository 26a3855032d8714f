"""Seven-read trim search on the model at one corner, then the transistor macro at each code it finds."""

import sys
from concurrent.futures import ThreadPoolExecutor

from panbrix import blocks, model, runs, trim_bench
from panbrix.waveform import WaveformError


def main():
    try:
        header, netlist, folder, vdd, temp = runs.environment()
    except runs.RunError as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 2
    try:
        params = blocks.corner_parameters(folder / "blocks", header, netlist, vdd)
        cases = trim_bench.search_all(params, temp, folder / "search")
        with ThreadPoolExecutor(max_workers=runs.workers(len(cases))) as pool:
            jobs = [pool.submit(runs.macro_density, folder / trim_bench.case_name(case["offset"]), header, netlist,
                                case["offset"], case["code"])
                    for case in cases]
            checked = [job.result() for job in jobs]
    except (runs.RunError, WaveformError, trim_bench.BenchError, model.ModelError) as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 1

    for case, figures in zip(cases, checked):
        name = trim_bench.case_name(case["offset"])
        print(f"code_{name} = {case['code']}")
        print(f"model_residual_ohm_{name} = {case['residual']:.4f}")
        print(f"density_{name} = {figures['density']:.6g}")
        print(f"int1_mv_{name} = {figures['int1_mv']:.4g}")
    print(f"density_error = {max(abs(figures['density'] - 0.5) for figures in checked):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
