#!/usr/bin/env python3
"""Extracted capacitance on one net of a cell, and what a larger cell adds to it.

With the pad frame and pad_primary this gives the bond pad's own wiring (with its feed)
apart from the protection's.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge_units as mu  # noqa: E402


def net_farads(text, net):
    """Sum of the capacitors with one end on net and the other elsewhere, in the only subcircuit."""
    _, ports, body = mu.subcircuit(text)
    net = net.lower()
    if net not in [p.lower() for p in ports]:
        raise mu.NetlistError(f"{net} is not a port of the netlist ({' '.join(ports)})")
    total = 0.0
    for line in body:
        if line[0].lower() != "c":
            continue
        words = line.split()
        if len(words) < 4:
            raise mu.NetlistError(f"capacitor with too few fields: {line!r}")
        ends = {words[1].lower(), words[2].lower()}
        if net in ends and len(ends) == 2:
            total += mu.value(words[3])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("net")
    parser.add_argument("whole", help="netlist of the larger cell")
    parser.add_argument("part", help="netlist of the cell inside it")
    args = parser.parse_args(argv)
    try:
        figures = []
        for path in (args.whole, args.part):
            with open(path) as text:
                figures.append(net_farads(text.read(), args.net) * 1e15)
    except (OSError, mu.NetlistError) as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 1
    whole, part = figures
    print(f"{args.net} wiring: {whole:.1f} fF in {os.path.basename(args.whole)}, "
          f"{part:.1f} fF in {os.path.basename(args.part)}, {whole - part:.1f} fF added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
