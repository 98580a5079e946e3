"""Capacitance to ground and in total of P/N net pairs in an extracted flat netlist."""

import argparse
import sys
from collections import defaultdict


def fail(message):
    sys.exit(f"capacitance: {message}")


def read_lines(path):
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def capacitance(path, ground):
    to_ground = defaultdict(float)
    total = defaultdict(float)
    for number, line in read_lines(path):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            value = float(fields[3]) * 1e15
        except ValueError:
            fail(f"{path}:{number}: cannot parse '{line}'")

        # SPICE names are case-insensitive, and Magic writes the schematic's BP as bp
        first, second = fields[1].lower(), fields[2].lower()
        total[first] += value
        total[second] += value
        if second == ground:
            to_ground[first] += value
        elif first == ground:
            to_ground[second] += value
    return to_ground, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", metavar="P/N")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()

    to_ground, total = capacitance(args.netlist, args.ground.lower())

    pairs = []
    for pair in args.pairs:
        names = pair.split("/")
        if len(names) != 2 or not all(names):
            fail(f"pair '{pair}' is not written P/N")
        for name in names:
            if name.lower() not in to_ground:
                fail(f"no C element between {name} and {args.ground} in {args.netlist}")
        pairs.append(names)

    print(f"{'P':<12} {'N':<12} {'P fF':>9} {'N fF':>9} {'P-N %':>7} {'P all fF':>9} {'N all fF':>9} {'P-N %':>7}")
    for positive, negative in pairs:
        row = []
        for table in (to_ground, total):
            p = table[positive.lower()]
            n = table[negative.lower()]
            row.append(f"{p:9.2f} {n:9.2f} {100 * (p - n) / ((p + n) / 2):+7.2f}")
        print(f"{positive:<12} {negative:<12} {' '.join(row)}")


if __name__ == "__main__":
    main()
