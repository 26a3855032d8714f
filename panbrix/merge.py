"""Parallel fingers of an extracted subcircuit merged into one multi-finger device each.

Magic writes one device a finger. Fingers of one model and size that share their gate, bulk and
channel nets are exactly one transistor with nf fingers, so they are written as one, with their
widths and junction areas summed. Every other line, the parasitic capacitors among them, is kept.

A device with every terminal on one net, such as a dummy unit of a resistor array, is left out,
since it carries no current and no charge. A unit drawn as a device of its own has both its
diffusions whole, and stays a device of its own.
The kit's model gives nf fingers about 2% more current than as many separate units, and each unit
keeps its own mismatch draw.
"""

import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
# A contacted diffusion is 0.29 um long, and one shared by two fingers gives each half of it.
SHARED_AREA_PER_WIDTH = 0.22
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number, with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"expected name=value, got {word!r}")
        name, value = word.split("=", 1)
        values[name.lower()] = number(value)
    return values


def is_mos(words):
    return words[0][0] in "xX" and len(words) > 5 and re.search(r"_[np]fet_", words[5]) is not None


def shorted(words):
    """A subcircuit device whose terminals are all one net."""
    if words[0][0] not in "xX":
        return False
    plain = [word for word in words[1:] if "=" not in word]
    return len(plain) > 2 and len(set(plain[:-1])) == 1


def merge_lines(lines):
    """Device lines of one subcircuit, with parallel MOS fingers merged and shorted devices left out."""
    groups = {}
    order = []
    for words in lines:
        if shorted(words):
            continue
        if not is_mos(words):
            order.append(("line", words))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        if "w" not in values or "l" not in values:
            raise MergeError(f"{words[0]} has no w or l")
        fingers = values.get("nf", 1.0)
        per_width = min(values.get("ad", 0.0), values.get("as", 0.0)) / (values["w"] / fingers)
        if fingers == 1 and per_width >= SHARED_AREA_PER_WIDTH:
            order.append(("line", words))
            continue
        key = (model, values["l"], values["w"] / fingers, gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0.0,
                           **{name: 0.0 for name in JUNCTION}}
            order.append(("mos", key))
        group = groups[key]
        swapped = drain != group["drain"]
        group["w"] += values["w"]
        group["nf"] += fingers
        group["ad"] += values.get("as" if swapped else "ad", 0.0)
        group["as"] += values.get("ad" if swapped else "as", 0.0)
        group["pd"] += values.get("ps" if swapped else "pd", 0.0)
        group["ps"] += values.get("pd" if swapped else "ps", 0.0)

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(" ".join(item))
            continue
        model, length, _, gate, bulk, _ = item
        group = groups[item]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in JUNCTION)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{sizes} w={group['w']:.6g} l={length:.6g} nf={int(round(group['nf']))}")
    return merged


def merge_netlist(text):
    joined = re.sub(r"\n\+", " ", text)
    out = []
    body = None
    for line in joined.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if body is not None:
                raise MergeError("nested .subckt")
            body = []
            out.append(line)
        elif keyword == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            out.extend(merge_lines(body))
            out.append(line)
            body = None
        elif body is not None and words and not line.lstrip().startswith("*"):
            body.append(words)
        else:
            out.append(line)
    if body is not None:
        raise MergeError("a subcircuit has no .ends")
    if not any(line.split()[:1] == [".subckt"] for line in out):
        raise MergeError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        text = merge_netlist(Path(argv[1]).read_text())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(f"* Generated by panbrix/merge.py from {argv[1]}; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
