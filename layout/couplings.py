#!/usr/bin/env python3
"""Coupling of two mirrored nets to every other net of an extracted netlist.

usage: couplings.py EXTRACTED.spice NET_A NET_B [P:N ...]

Sums every capacitor between two nets and compares NET_A's coupling to each net with NET_B's
coupling to that net's mirror image. Each P:N names a pair of nets that are mirror images of each
other; any other net is its own. The difference is given in percent of the larger of the two.
"""

import collections
import sys

from merge_fingers import value


def capacitances(lines):
    """Total capacitance between each pair of nets, keyed both ways round."""
    total = collections.defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor without a value: {line.strip()}")
        first, second, farads = fields[1], fields[2], value(fields[3])
        total[first, second] += farads
        total[second, first] += farads
    return total


def compare(total, net_a, net_b, pairs):
    """Rows (net, coupling of net_a, mirror, coupling of net_b, difference in percent), largest first."""
    mirror = {}
    for p, n in pairs:
        mirror[p], mirror[n] = n, p
    mirror[net_a], mirror[net_b] = net_b, net_a
    nets = {other for (net, other) in total if net == net_a}
    nets |= {mirror.get(other, other) for (net, other) in total if net == net_b}
    nets -= {net_a, net_b}
    if not nets:
        raise ValueError(f"no capacitor reaches {net_a} or {net_b}")
    rows = []
    for net in nets:
        image = mirror.get(net, net)
        a, b = total[net_a, net], total[net_b, image]
        rows.append((net, a, image, b, 100.0 * (a - b) / max(a, b)))
    return sorted(rows, key=lambda row: -max(row[1], row[3]))


def worst(rows):
    """The row with the largest difference."""
    return max(rows, key=lambda row: abs(row[4]))


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    path, net_a, net_b = argv[1:4]
    pairs = []
    for pair in argv[4:]:
        p, sep, n = pair.partition(":")
        if not sep or not p or not n:
            print(f"couplings: not a pair P:N: {pair}", file=sys.stderr)
            return 2
        pairs.append((p, n))
    try:
        with open(path) as netlist:
            rows = compare(capacitances(netlist), net_a, net_b, pairs)
    except (OSError, ValueError) as error:
        print(f"couplings: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{'net':14} {net_a + ' fF':>10}  {'mirror':14} {net_b + ' fF':>10} {'diff %':>8}")
    for net, a, image, b, difference in rows:
        print(f"{net:14} {a * 1e15:10.3f}  {image:14} {b * 1e15:10.3f} {difference:8.1f}")
    net, a, image, b, difference = worst(rows)
    total_a = sum(row[1] for row in rows)
    total_b = sum(row[3] for row in rows)
    print(f"total {total_a * 1e15:.3f} fF against {total_b * 1e15:.3f} fF; worst {net} {difference:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
