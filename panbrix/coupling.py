"""Symmetry of OTA1's extracted wiring capacitance seen from its bias and chopper phase lines.

Each aggressor must couple alike to both nets of every differential pair, within 1 fF or 10% of
the larger coupling, whichever is greater. The figure is the worst ratio of the mismatch to that
allowance, so 1 is the limit. The pairs inside the output chopper count too, because charge put
on one folding node at every CHOP edge is turned into DC there.
"""

import os
import re
import sys
from pathlib import Path

from panbrix.fingers import FingerError, subckt_lines
from panbrix.merge import MergeError, number

AGGRESSORS = ("CHOP", "cha", "chb", "IB", "nb", "pbf")
PAIRS = (("g1", "g2"), ("INP", "INN"), ("d1", "d2"), ("f1", "f2"), ("n1", "n2"), ("o1", "o2"))
FLOOR = 1e-15
SHARE = 0.1


class CouplingError(Exception):
    pass


def net(name):
    """Net of a node, with the piece suffix of an RC extraction removed."""
    return re.sub(r"__.*$", "", name.lower())


def couplings(text, subckt):
    """Capacitance between every two nets of the subcircuit, summed over its capacitors."""
    try:
        lines = subckt_lines(text, subckt)
    except FingerError as error:
        raise CouplingError(str(error)) from error

    nets = set()
    between = {}
    found = 0
    for words in lines:
        if words[0][0] not in "cC":
            nets.update(net(word) for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4:
            raise CouplingError(f"capacitor {words[0]} has no value")
        value = words[3].split("=", 1)[-1]
        try:
            farad = number(value)
        except MergeError as error:
            raise CouplingError(f"capacitor {words[0]}: {error}") from error
        a, b = net(words[1]), net(words[2])
        nets.update((a, b))
        found += 1
        if a != b:
            key = frozenset((a, b))
            between[key] = between.get(key, 0.0) + farad
    if not found:
        raise CouplingError(f"no capacitor in {subckt}, so this is not an extracted netlist")
    return nets, between


def score(a, b):
    return abs(a - b) / max(FLOOR, SHARE * max(a, b))


def table(text, subckt="pbx_ota1", aggressors=AGGRESSORS, pairs=PAIRS):
    """Rows of (aggressor, first net, its coupling, second net, its coupling, score)."""
    nets, between = couplings(text, subckt)
    wanted = list(aggressors) + [name for pair in pairs for name in pair]
    missing = [name for name in wanted if net(name) not in nets]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in {subckt}")

    rows = []
    for aggressor in aggressors:
        for first, second in pairs:
            a = between.get(frozenset((net(aggressor), net(first))), 0.0)
            b = between.get(frozenset((net(aggressor), net(second))), 0.0)
            rows.append((aggressor, first, a, second, b, score(a, b)))
    return rows


def worst(rows):
    if not rows:
        raise CouplingError("no aggressor and pair to compare")
    return max(rows, key=lambda row: row[5])


def main(argv):
    if len(argv) > 2:
        print("usage: coupling.py [NETLIST]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        rows = table(Path(path).read_text())
        highest = worst(rows)
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"{'aggressor':10} {'net':5} {'fF':>8} {'net':5} {'fF':>8} {'ratio':>6}")
    for aggressor, first, a, second, b, ratio in rows:
        print(f"{aggressor:10} {first:5} {a * 1e15:8.3f} {second:5} {b * 1e15:8.3f} {ratio:6.2f}")
    print(f"worst: {highest[0]} on {highest[1]} and {highest[3]}")
    print(f"coupling_asymmetry = {highest[5]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
