#!/usr/bin/env python3
# Usage: scripts/coupling_balance.py NETLIST [--limit FF] [--source TEXT]
import argparse
import pathlib
import re
import sys

CELL = "quell_core"
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.I)

# Each term pairs a coupling of vin with the one of vref that the circuit's
# left-right exchange (vin with vref, in with ref) maps it onto. The diode
# nodes in and ref are as quiet as the supplies, so their sum is a term too.
TERMS = (
    ("vdd", ("vin", "vdd"), ("vref", "vdd")),
    ("vss", ("vin", "vss"), ("vref", "vss")),
    ("start", ("vin", "start"), ("vref", "start")),
    ("in and ref", ("vin", "in", "ref"), ("vref", "in", "ref")),
    ("own diode", ("vin", "in"), ("vref", "ref")),
    ("other diode", ("vin", "ref"), ("vref", "in")),
)
SAME_NODE = (
    ("in", ("vin", "in"), ("vref", "in")),
    ("ref", ("vin", "ref"), ("vref", "ref")),
)


class BalanceError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def couplings(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BalanceError(f"cannot read {path}: {error.strerror}")

    pairs = {}
    ports = None
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
            if inside:
                ports = set(words[2:])
        elif head == ".ends":
            if inside:
                break
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise BalanceError(f"line {number}: capacitor without a value")
            key = frozenset(words[1:3])
            pairs[key] = pairs.get(key, 0.0) + farads(words[3])

    if ports is None:
        raise BalanceError(f"no .subckt {CELL} in {path}")
    missing = {"vin", "vref", "vdd", "vss", "in", "ref", "start"} - ports
    if missing:
        raise BalanceError(f"ports missing from {CELL}: {' '.join(sorted(missing))}")
    if not pairs:
        raise BalanceError(f"no capacitors in {CELL}")
    return pairs


def value(pairs, nodes):
    total = 0.0
    for node in nodes[1:]:
        key = frozenset((nodes[0], node))
        if key not in pairs:
            raise BalanceError(f"no capacitance between {nodes[0]} and {node}")
        total += pairs[key]
    return total * 1e15


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, help="largest allowed difference in fF")
    parser.add_argument("--source", default="", help="line naming the extraction")
    options = parser.parse_args()

    try:
        pairs = couplings(options.netlist)
        rows = [(name, a, b, value(pairs, a), value(pairs, b)) for name, a, b in TERMS]
        same = [(name, a, b, value(pairs, a), value(pairs, b)) for name, a, b in SAME_NODE]
    except BalanceError as error:
        print(f"coupling_balance.py: {error}", file=sys.stderr)
        return 2

    if options.source:
        print(options.source)
        print()
    print("| Term | vin to | C (fF) | vref to | C (fF) | Difference (fF) |")
    print("|---|---|---|---|---|---|")
    for name, a, b, left, right in rows:
        print(f"| {name} | {' + '.join(a[1:])} | {left:.4f} | {' + '.join(b[1:])} | {right:.4f} | {left - right:+.4f} |")
    print()
    print("Same node, no limit:")
    print()
    print("| Node | C(vin, node) (fF) | C(vref, node) (fF) | Difference (fF) |")
    print("|---|---|---|---|")
    for name, a, b, left, right in same:
        print(f"| {name} | {left:.4f} | {right:.4f} | {left - right:+.4f} |")

    worst = max(rows, key=lambda row: abs(row[3] - row[4]))
    difference = abs(worst[3] - worst[4])
    print()
    print(f"worst_term = {worst[0]}")
    print(f"worst_difference_ff = {difference:.4f}")
    if options.limit is not None and difference > options.limit:
        print(f"coupling_balance.py: {worst[0]} differs by {difference:.4f} fF, over {options.limit} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
