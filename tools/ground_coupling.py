#!/usr/bin/env python3
"""Lump the coupling capacitance of an extracted subcircuit to its ground net.

Each capacitor between two signal nets becomes the same capacitance from each of them to ground,
and every net's capacitors are then merged into one. The whole-circuit benches simulate the array
this way, because the interleaved chains couple almost every resistor node to every other one and
the full matrix runs four to eight times slower in ngspice.
"""
import argparse
import sys
from collections import OrderedDict

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    text = word.lower()
    if text and text[-1] in SI:
        return float(text[:-1]) * SI[text[-1]]
    return float(text)


def lump(lines, ground):
    body = []
    totals = OrderedDict()
    ports = None
    coupled = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if ports is not None:
                raise ValueError(f"line {number}: a second .subckt")
            ports = words[2:]
            if ground not in ports:
                raise ValueError(f"line {number}: ground net {ground} is not a port")
        if words and words[0][0] in "cC":
            if ports is None or len(words) < 4:
                raise ValueError(f"line {number}: unreadable capacitor: {line.strip()}")
            first, second, value = words[1], words[2], farads(words[3])
            if first != ground and second != ground:
                coupled += 1
            for net in (first, second):
                if net != ground:
                    totals[net] = totals.get(net, 0.0) + value
            continue
        body.append(line.rstrip("\n"))
    if ports is None:
        raise ValueError("no .subckt in the netlist")
    if not totals:
        raise ValueError("no capacitor in the netlist")
    ends = next(i for i in range(len(body) - 1, -1, -1) if body[i].lower().startswith(".ends"))
    caps = [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(totals.items())]
    return body[:ends] + caps + body[ends:], coupled, sum(totals.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="VSS")
    options = parser.parse_args()
    try:
        with open(options.source) as handle:
            lines = handle.readlines()
        out, coupled, total = lump(lines, options.ground)
    except (OSError, ValueError) as error:
        print(f"ground_coupling: {error}", file=sys.stderr)
        return 1
    header = [f"* Written by tools/ground_coupling.py from {options.source}: coupling lumped to {options.ground}"]
    with open(options.target, "w") as handle:
        handle.write("\n".join(header + out) + "\n")
    print(f"wrote {options.target}: {coupled} coupling capacitors lumped, {total * 1e15:.1f} fF to {options.ground}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
