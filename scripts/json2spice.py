#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of stdcells as a SPICE subcircuit for ngspice.

Usage: json2spice.py NETLIST.json STDCELL.spice TOP "PORT ..." > TOP.spice
The ports are given in the order the level above uses, with vdd and vss last.
"""

import json
import re
import sys


def cell_pins(path):
    pins = {}
    for line in open(path, errors="replace"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name if len(net["bits"]) == 1 else f"{name}_{index}").strip("_")
    return names


def convert(netlist, pins, top, order):
    module = netlist["modules"][top]
    names = net_names(module)
    ports = module["ports"]
    if sorted(order) != sorted(ports):
        raise SystemExit(f"json2spice: ports {sorted(ports)} differ from the order given {sorted(order)}")
    for name in order:
        if len(ports[name]["bits"]) != 1 or names[ports[name]["bits"][0]] != re.sub(r"\W", "_", name):
            raise SystemExit(f"json2spice: port {name} is not a lone net of its own; buffer it in synthesis")
    lines = [f"* {top}, written by scripts/json2spice.py from the Yosys netlist; do not edit",
             f".subckt {top} {' '.join(order)} vdd vss"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"json2spice: {kind} ({name}) is not a cell of the library")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    raise SystemExit(f"json2spice: {name}.{pin} is tied to a constant; map it to a tie cell")
                nodes.append(names[bit])
            else:
                raise SystemExit(f"json2spice: {name}.{pin} is unconnected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    with open(sys.argv[1]) as handle:
        netlist = json.load(handle)
    sys.stdout.write(convert(netlist, cell_pins(sys.argv[2]), sys.argv[3], sys.argv[4].split()))


if __name__ == "__main__":
    main()
