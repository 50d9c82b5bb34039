# Wiring capacitance of nets in an extracted netlist, and their largest coupling to a set of nets

import argparse
import sys
from collections import Counter


def read(path):
    totals = Counter()
    couplings = Counter()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            a, b, value = fields[1].lower(), fields[2].lower(), float(fields[3])
            totals[a] += value
            totals[b] += value
            couplings[frozenset((a, b))] += value
    return totals, couplings


def main():
    parser = argparse.ArgumentParser(description="Total capacitance of nets and their largest coupling to other nets, in fF.")
    parser.add_argument("netlist", help="extracted SPICE netlist (signoff extract)")
    parser.add_argument("nets", nargs="+", help="nets to report, as named in the netlist")
    parser.add_argument("--to", nargs="+", default=[], metavar="NET",
                        help="report each net's largest coupling to one of these nets")
    args = parser.parse_args()

    totals, couplings = read(args.netlist)
    others = {net.lower() for net in args.to}
    for net in args.nets:
        key = net.lower()
        if key not in totals:
            sys.exit(f"net {net} is not in {args.netlist}")
        print(f"{key}_fF = {totals[key] * 1e15:.2f}")
        if others:
            pairs = [(couplings[frozenset((key, other))], other) for other in others - {key}]
            value, other = max(pairs)
            print(f"{key}_to_{other}_fF = {value * 1e15:.2f}")


if __name__ == "__main__":
    main()
