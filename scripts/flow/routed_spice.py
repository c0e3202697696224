#!/usr/bin/env python3
# ==============================================================================
# routed_spice.py        Routed trim logic as a SPICE netlist of kit cells
# ==============================================================================
"""Write the flow's routed netlist and its wire capacitance as one subcircuit.

Usage: routed_spice.py ROUTED.v ROUTED.spef KIT.spice OUT.spice
"""

import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
PORT_ORDER = [
    "clk", "rst_n", "cal_start", "q15",
    "trim0", "trim1", "trim2", "trim3", "trim4",
    "cal_done", "cal", "launch", "sample",
]
SUBCIRCUIT = "kahlin_trim_routed"


def fail(message):
    sys.exit(f"routed_spice: {message}")


def spice_net(name):
    name = name.strip().replace("\\", "")
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bus and bus.group(1) == "trim":
        return f"trim{bus.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# ------------------------------------------------------------------------------
# Kit cells in SPICE port order
# ------------------------------------------------------------------------------

def kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            match = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.I)
            if match:
                ports[match.group(1)] = match.group(2).split()
    return ports


# ------------------------------------------------------------------------------
# Routed Verilog
# ------------------------------------------------------------------------------

def instances(path):
    text = open(path).read()
    if "assign" in re.sub(r"//.*", "", text):
        fail("the routed netlist holds assign statements, which this converter does not read")
    body = re.search(r"\bmodule\s+kahlin_trim\b.*?;(.*)\bendmodule\b", text, re.S)
    if not body:
        fail(f"no module kahlin_trim in {path}")
    found = []
    for match in re.finditer(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\)\s*;", body.group(1), re.S):
        cell, name, pins = match.groups()
        connections = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins):
            connections[pin.group(1)] = spice_net(pin.group(2)) if pin.group(2) else None
        found.append((cell, name.lstrip("\\"), connections))
    if not found:
        fail(f"no kit cell instances in {path}")
    return found


# ------------------------------------------------------------------------------
# Wire capacitance from the SPEF
# ------------------------------------------------------------------------------

def net_capacitance(path):
    names = {}
    totals = {}
    units = {"PF": 1e-12, "FF": 1e-15}
    scale = None
    with open(path) as spef:
        for line in spef:
            if line.startswith("*C_UNIT"):
                value, unit = line.split()[1:3]
                scale = float(value) * units[unit.upper()]
            elif re.match(r"\*\d+\s", line):
                index, name = line.split(maxsplit=1)
                names[index] = name.strip()
            elif line.startswith("*D_NET"):
                _, net, total = line.split()[:3]
                totals[spice_net(names.get(net, net))] = float(total)
    if scale is None:
        fail(f"no *C_UNIT in {path}")
    return {net: total * scale for net, total in totals.items()}


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def main():
    if len(sys.argv) != 5:
        fail(__doc__.strip().splitlines()[-1])
    verilog, spef, kit, out = sys.argv[1:]
    ports = kit_ports(kit)
    cells = instances(verilog)
    wires = net_capacitance(spef)

    lines = [
        f"* {SUBCIRCUIT}: routed trim logic, kit cells and wire capacitance",
        f".subckt {SUBCIRCUIT} {' '.join(PORT_ORDER)} vdd vss",
        "",
    ]
    unused = 0
    for cell, name, connections in cells:
        if cell not in ports:
            fail(f"{cell} has no subcircuit in {kit}")
        nodes = []
        for pin in ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif connections.get(pin):
                nodes.append(connections[pin])
            else:
                # an output left open by the flow (conb_1's other level)
                unused += 1
                nodes.append(f"open{unused}")
        lines.append(f"x{spice_net(name)} {' '.join(nodes)} {cell}")

    # Each net's whole routed capacitance goes to vss, coupling included,
    # because a neighbour's switching is not known here.
    lines.append("")
    for index, (net, farads) in enumerate(sorted(wires.items())):
        if farads > 0:
            lines.append(f"cw{index} {net} vss {farads:.4g}")

    lines += ["", f".ends {SUBCIRCUIT}", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"routed_spice: {len(cells)} cells, {len(wires)} nets with wire capacitance")


if __name__ == "__main__":
    main()
