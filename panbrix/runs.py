"""Pieces that the command benches share: signoff's environment, one ngspice run and a whole-macro run."""

import os
import re
import subprocess
import sys
from pathlib import Path

from panbrix import density
from panbrix.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAILURE = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small", re.MULTILINE | re.IGNORECASE)


class RunError(Exception):
    pass


def environment():
    """Header, netlist, run folder, supply and temperature that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise RunError(f"environment incomplete: {error}") from error


def workers(cases, cores=None):
    """Runs at once at one corner.

    signoff runs the four corners at once, so each corner gets a quarter of the cores. With more
    ngspice runs than cores every run took up to twice the CPU time an iteration.
    """
    cores = cores or os.cpu_count() or 1
    return max(1, min(cases, cores // 4))


def include_lines(header, netlist, title):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def deck_text(name, header, netlist):
    """A plain deck of benches/ with the run's header and netlist included under its title.

    $ROOT is the project's folder, as in a deck that signoff runs.
    """
    path = BENCHES / f"{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"no deck {name}: {error}") from error
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith(("*", ".")):
        raise RunError(f"{path} does not begin with a title line")
    return include_lines(header, netlist, title.strip()) + body.replace("$ROOT", str(ROOT))


def run_ngspice(folder, text):
    """Run one deck in its own folder and return its log, refusing any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(log_text):
        raise RunError(f"ngspice failed in {folder}")
    return log_text


def macro_deck(header, netlist, offset, code, **params):
    """benches/density.spice with the arm change, trim code and any other parameters of one case."""
    text = deck_text("density", header, netlist)
    # the deck looks up OTA1's input fingers in the netlist that signoff gives a deck run
    if " cells.spice " not in text:
        raise RunError("the density deck no longer names cells.spice")
    text = text.replace(" cells.spice ", f" {netlist} ")
    head, tail = text.rsplit(".end", 1)
    settings = "".join(f" {name}={value}" for name, value in params.items())
    return head + f".param dr={offset} code={code}{settings}\n.end" + tail


def macro_density(folder, header, netlist, offset, code, **params):
    """Figures of one whole-macro run on transistors, as the density bench measures them."""
    run_ngspice(folder, macro_deck(header, netlist, offset, code, **params))
    return density.measure(read_wrdata(Path(folder) / "density.dat", density.COLUMNS))


def sweep_command(name, usage, sweep, table, errors):
    """A sweep's command line: the sweep itself as a command bench, or `table LOGS RUN` of a recorded run."""
    if len(sys.argv) == 4 and sys.argv[1] == "table":
        try:
            sys.stdout.write(table(sys.argv[2], sys.argv[3]))
        except errors as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        return 0
    if len(sys.argv) != 1:
        print(usage, file=sys.stderr)
        return 2
    return sweep()
