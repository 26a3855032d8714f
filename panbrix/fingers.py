"""Instance names of one transistor's fingers in a SPICE netlist, schematic or extracted."""

import re
import sys
from pathlib import Path


class FingerError(Exception):
    pass


def subckt_lines(text, name):
    """Logical lines of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    inside = None
    lines = []
    for line in joined.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise FingerError("a .subckt line without a name")
            inside = words[1].lower() == name.lower()
            continue
        if keyword == ".ends":
            if inside:
                return lines
            inside = None
            continue
        if inside:
            lines.append(words)
    raise FingerError(f"no complete subcircuit {name}")


def fingers(text, subckt, gate, channel, model):
    """Instances of `model` in `subckt` whose gate is `gate` and whose drain or source is `channel`."""
    found = []
    for words in subckt_lines(text, subckt):
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, net, source = (word.lower() for word in words[1:4])
        device = words[5].lower()
        if net == gate.lower() and channel.lower() in (drain, source) and device == model.lower():
            found.append(words[0].lower())
    if not found:
        raise FingerError(f"no {model} in {subckt} with gate {gate} on {channel}")
    return found


def main(argv):
    if len(argv) != 6:
        print("usage: fingers.py NETLIST SUBCKT GATE CHANNEL MODEL", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        names = fingers(text, *argv[2:])
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
