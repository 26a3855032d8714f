"""Seven-read trim search on the model at one corner, then the transistor macro at each code it finds."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from panbrix import density, model, trim_bench
from panbrix.blocks import BlockError, include_lines, run_ngspice
from panbrix.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent


class CheckError(Exception):
    pass


def macro_deck(header, netlist, offset, code):
    bench = (ROOT / "benches" / "density.spice").read_text()
    bench = bench.replace("$ROOT", str(ROOT))
    # the deck looks up OTA1's input fingers in the netlist that signoff gives a deck run
    if " cells.spice " not in bench:
        raise CheckError("the density deck no longer names cells.spice")
    bench = bench.replace(" cells.spice ", f" {netlist} ")
    body = bench.split("\n", 1)[1]
    head, tail = body.rsplit(".end", 1)
    body = head + f".param dr={offset} code={code}\n.end" + tail
    return include_lines(header, netlist, "trim check") + body


def check_case(folder, header, netlist, offset, code):
    run_ngspice(folder, macro_deck(header, netlist, offset, code))
    figures = density.measure(read_wrdata(folder / "density.dat", density.COLUMNS))
    return abs(figures["density"] - 0.5), figures


def main():
    try:
        header, netlist, folder, vdd, temp = trim_bench.environment()
    except trim_bench.BenchError as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 2
    try:
        params = trim_bench.corner_parameters(folder / "blocks", header, netlist, vdd)
        cases = trim_bench.search_all(params, temp, folder / "search")
        with ThreadPoolExecutor(max_workers=trim_bench.workers(len(cases))) as pool:
            runs = [pool.submit(check_case, folder / trim_bench.case_name(case["offset"]), header, netlist, case["offset"], case["code"])
                    for case in cases]
            checked = [run.result() for run in runs]
    except (CheckError, BlockError, WaveformError, trim_bench.BenchError, model.ModelError) as error:
        print(f"trim_check: {error}", file=sys.stderr)
        return 1

    for case, (error, figures) in zip(cases, checked):
        name = trim_bench.case_name(case["offset"])
        print(f"code_{name} = {case['code']}")
        print(f"model_residual_ohm_{name} = {case['residual']:.4f}")
        print(f"density_{name} = {figures['density']:.6g}")
        print(f"int1_mv_{name} = {figures['int1_mv']:.4g}")
    print(f"density_error = {max(error for error, _ in checked):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
