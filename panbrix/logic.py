"""Icarus runs of pbx_ctrl: the self-checking bench around the model and the power-up reset test."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/pbx_ctrl.sv")
MODEL = Path("model/pbx_model.sv")
BENCH = Path("tests/logic/pbx_ctrl_tb.sv")
RESET_TEST = Path("tests/logic/pbx_ctrl_reset_tb.sv")
FOLDER = Path("build/logic")
TIMEOUT_S = 600

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LogicError(Exception):
    pass


def read_figures(text, names):
    """Integer figures printed as "name = N", each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{name} is not a count: {value!r}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"missing figure: {', '.join(missing)}")
    return found


def simulate(sources, top, folder, root=ROOT):
    """Compiles and runs one bench with Icarus, and returns what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not (root / source).is_file():
            raise LogicError(f"missing source {source}")
    image = folder / f"{top}.vvp"

    steps = [
        ["iverilog", "-g2012", "-s", top, "-o", str(image.resolve())]
        + [str((root / source).resolve()) for source in sources],
        ["vvp", "-n", str(image.resolve())],
    ]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except FileNotFoundError as error:
            raise LogicError(f"{command[0]} is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"{command[0]} ran past {TIMEOUT_S} s") from error
        output = result.stdout + result.stderr
        (folder / f"{top}.{command[0]}.log").write_text(output)
        if result.returncode != 0:
            raise LogicError(f"{command[0]} failed on {top}:\n{output}")

    if "$finish called" not in output:
        raise LogicError(f"{top} stopped before its end:\n{output}")
    return output


def run_bench(folder, model=MODEL, root=ROOT):
    output = simulate([RTL, model, BENCH], "pbx_ctrl_tb", folder, root)
    figures = read_figures(output, ("failures", "checks"))
    if figures["checks"] == 0:
        raise LogicError("the bench made no checks")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return figures


def run_reset_test(folder, root=ROOT):
    output = simulate([RTL, RESET_TEST], "pbx_ctrl_reset_tb", folder, root)
    for line in output.splitlines():
        if line.startswith("unknown output"):
            print(line, file=sys.stderr)
    return read_figures(output, ("reset_x",))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="model source, from the project's root")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)

    folder = ROOT / args.folder
    shutil.rmtree(folder, ignore_errors=True)
    try:
        figures = run_bench(folder / "bench", args.model)
        figures.update(run_reset_test(folder / "reset"))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "checks", "reset_x"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
