#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# array_wire.py: wire capacitance on the line's outputs
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

NODES = ["pd", "md"] + [f"{side}{index}" for index in range(1, 18) for side in "pm"]
SUPPLIES = {"vss", "vdd_line", "vdd_tap", "vdd_samp", "0"}


def value(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"unread capacitance {text}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def read(netlist):
    """Capacitors of the extracted netlist, as {node: {neighbour: farads}}."""
    coupling = defaultdict(lambda: defaultdict(float))
    for line in Path(netlist).read_text().splitlines():
        if not line[:1] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            continue
        first, second, farads = fields[1], fields[2], value(fields[3])
        coupling[first][second] += farads
        coupling[second][first] += farads
    return coupling


def main():
    parser = argparse.ArgumentParser(description="wire capacitance on every cell output")
    parser.add_argument("netlist", nargs="?", default="build/extracted/unit_array.spice")
    parser.add_argument("--top", type=int, default=4, help="nodes listed with their neighbours")
    parser.add_argument("--neighbours", type=int, default=8)
    args = parser.parse_args()

    if not Path(args.netlist).exists():
        sys.exit(f"array_wire: no extracted netlist at {args.netlist}")
    coupling = read(args.netlist)
    totals = {node: sum(coupling[node].values()) * 1e15 for node in NODES if node in coupling}
    missing = [node for node in NODES if node not in coupling]
    if missing:
        sys.exit(f"array_wire: no capacitance on {' '.join(missing)}")

    # per node: to supplies, to signals, total
    print(f"{'node':<6} {'supplies':>9} {'signals':>9} {'total':>9}  (fF)")
    for node in NODES:
        supply = sum(c for n, c in coupling[node].items() if n in SUPPLIES) * 1e15
        print(f"{node:<6} {supply:9.3f} {totals[node] - supply:9.3f} {totals[node]:9.3f}")

    # line cells alone
    for side in "pm":
        inner = [totals[f"{side}{index}"] for index in range(1, 17)]
        print(f"{side}1..{side}16: {min(inner):.3f} to {max(inner):.3f} fF")

    # tap wires and sclk leaves, for the sampler's balance
    for name, nets in (("d0..d15", [f"d{bit}" for bit in range(16)]),
                       ("clk_leaf0..3", [f"clk_leaf{leaf}" for leaf in range(4)])):
        found = [sum(coupling[net].values()) * 1e15 for net in nets if net in coupling]
        if len(found) != len(nets):
            sys.exit(f"array_wire: {name} not all in the netlist")
        print(f"{name}: {min(found):.3f} to {max(found):.3f} fF")

    # largest nodes and where their coupling goes
    for node in sorted(NODES, key=totals.get, reverse=True)[:args.top]:
        ranked = sorted(coupling[node].items(), key=lambda item: item[1], reverse=True)
        parts = ", ".join(f"{n} {c * 1e15:.3f}" for n, c in ranked[:args.neighbours])
        print(f"{node}: {parts}")


if __name__ == "__main__":
    main()
