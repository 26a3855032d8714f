"""Instance names of one transistor's fingers in a SPICE netlist, schematic or extracted."""

import re
import sys
from pathlib import Path


class FingerError(Exception):
    pass


def subckt(text, name):
    """Port names and logical lines of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = None
    lines = []
    for line in joined.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise FingerError("a .subckt line without a name")
            if ports is not None:
                break
            if words[1].lower() == name.lower():
                ports = words[2:]
            continue
        if keyword == ".ends":
            if ports is not None:
                return ports, lines
            continue
        if ports is not None:
            lines.append(words)
    if ports is None:
        raise FingerError(f"no subcircuit {name} in the netlist")
    raise FingerError(f"{name} has no .ends")


def subckt_lines(text, name):
    """Logical lines of one subcircuit, with continuation lines joined."""
    return subckt(text, name)[1]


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
