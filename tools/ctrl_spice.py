#!/usr/bin/env python3
"""Write Yosys's JSON netlist of the controller as a SPICE subcircuit of the kit's standard cells."""

import argparse
import json
import re
import sys

SUPPLIES = ("vdd", "vss")


def kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def node_names(module):
    names, taken = {}, set()
    ports = set(module["ports"])
    nets = sorted(module["netnames"].items(), key=lambda item: (item[0] not in ports, item[1]["hide_name"], item[0]))
    for name, net in nets:
        clean = re.sub(r"\W", "_", name).strip("_")
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            node = f"n{bit}" if net["hide_name"] else clean if len(net["bits"]) == 1 else f"{clean}_{index}"
            if node in taken:
                node = f"n{bit}"
            names[bit] = node
            taken.add(node)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("output")
    parser.add_argument("--top", default="bantel_ctrl")
    args = parser.parse_args()

    module = json.load(open(args.netlist))["modules"][args.top]
    ports = kit_ports(args.kit)
    names = node_names(module)
    problems = []

    lines = [f".subckt {args.top} {' '.join(module['ports'])} {' '.join(SUPPLIES)}"]
    for number, (name, cell) in enumerate(module["cells"].items()):
        order = ports.get(cell["type"])
        if order is None:
            problems.append(f"{cell['type']} is not a subcircuit of {args.kit}")
            continue
        nodes = []
        for port in order:
            if port.lower() in SUPPLIES:
                nodes.append(port.lower())
                continue
            bits = cell["connections"].get(port)
            if not bits:
                problems.append(f"{name}: pin {port} of {cell['type']} is not connected")
            elif len(bits) != 1 or not isinstance(bits[0], int):
                problems.append(f"{name}: pin {port} of {cell['type']} is tied to {bits}, not to a cell")
            else:
                nodes.append(names[bits[0]])
        lines.append(f"x{number} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {args.top}")

    if problems:
        sys.exit("\n".join(problems))
    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
