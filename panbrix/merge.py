"""Parallel fingers of an extracted subcircuit merged into one multi-finger device each.

Magic writes one device a finger. Fingers of one model and size that share their gate, bulk and
channel nets are exactly one transistor with nf fingers, so they are written as one, with their
widths and junction areas summed. Every other line, the parasitic capacitors among them, is kept.

Bars of one xhigh_po resistor, joined in series by metal, are written as that one resistor. The
kit's xhigh_po is behavioural, each instance costs about 1% of a whole-macro run, and a chain of
them let Newton land its inner nodes at hundreds of volts. The merged resistor has the bars'
summed length, so it leaves out the heads of the joints (about 0.1% of R_DAC), and the wiring
capacitance of each inner joint goes to the chain's two ends in proportion to where it sits.
Capacitors between the same two nets are then summed into one.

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


SERIES_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(_\w+)?$")


def is_series_resistor(words):
    plain = [word for word in words[1:] if "=" not in word]
    return words[0][0] in "xX" and len(plain) == 4 and SERIES_MODEL.match(plain[3]) is not None


def merge_series(lines, ports):
    """Chains of xhigh_po bars of one model and substrate net, joined only by wires, as one resistor each."""
    resistors = {}
    use = {}
    for index, words in enumerate(lines):
        if words[0][0] in "cC":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        nets = plain[:-1] if words[0][0] in "xX" else plain
        if is_series_resistor(words):
            resistors[index] = (plain[0], plain[1], plain[2], plain[3], parameters(words[5:])["l"])
            nets = plain[:2]
            use.setdefault(plain[2], []).append((index, "sub"))
        for net in nets:
            use.setdefault(net, []).append((index, "end"))

    def inner(net):
        if net in ports or len(use.get(net, [])) != 2:
            return False
        (first, kind_a), (second, kind_b) = use[net]
        if kind_a != "end" or kind_b != "end" or first == second or first not in resistors or second not in resistors:
            return False
        return resistors[first][2:4] == resistors[second][2:4]

    # walk each chain from an end that is not inner
    weights = {}
    merged = {}
    done = set()
    for start in resistors:
        if start in done:
            continue
        a, b = resistors[start][:2]
        if inner(a) and inner(b):
            continue
        end_a, net = (b, a) if inner(a) else (a, b)
        chain = [start]
        nodes = []
        while inner(net):
            following = next(index for index, _ in use[net] if index != chain[-1])
            nodes.append((net, sum(resistors[index][4] for index in chain)))
            chain.append(following)
            ra, rb = resistors[following][:2]
            net = rb if ra == net else ra
        done.update(chain)
        if len(chain) == 1 or net == end_a:
            continue
        length = sum(resistors[index][4] for index in chain)
        for node, position in nodes:
            weights[node] = ((end_a, 1 - position / length), (net, position / length))
        first = lines[chain[0]]
        merged[chain[0]] = [first[0], end_a, net, resistors[start][2], resistors[start][3], f"l={length:.6g}"]
        for index in chain[1:]:
            merged[index] = None

    out = []
    capacitors = {}
    for index, words in enumerate(lines):
        if index in merged:
            if merged[index] is not None:
                out.append(merged[index])
            continue
        if words[0][0] in "cC" and (words[1] in weights or words[2] in weights):
            value = number(words[3])
            for net_a, weight_a in weights.get(words[1], ((words[1], 1.0),)):
                for net_b, weight_b in weights.get(words[2], ((words[2], 1.0),)):
                    if net_a != net_b and weight_a * weight_b > 0:
                        pair = tuple(sorted((net_a, net_b)))
                        capacitors[pair] = capacitors.get(pair, 0.0) + value * weight_a * weight_b
            continue
        out.append(words)
    for number_, ((net_a, net_b), value) in enumerate(sorted(capacitors.items())):
        out.append([f"Cseries{number_}", net_a, net_b, f"{value:.6g}"])
    return out


def merge_capacitors(lines):
    """Parallel capacitors between the same two nets as one, in the place of the first."""
    first = {}
    out = []
    for words in lines:
        if words[0][0] in "cC" and len(words) == 4:
            pair = frozenset(words[1:3])
            if pair in first:
                kept = first[pair]
                kept[3] = f"{number(kept[3]) + number(words[3]):.6g}"
                continue
            words = list(words)
            first[pair] = words
        out.append(words)
    return out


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
            ports = set(words[2:])
            out.append(line)
        elif keyword == ".ends":
            if body is None:
                raise MergeError(".ends without .subckt")
            out.extend(merge_lines(merge_capacitors(merge_series(body, ports))))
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
