#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py   Yosys JSON netlist to a kit-ordered SPICE subcircuit
# ============================================================================
"""Write a synthesised module as a SPICE subcircuit of kit standard cells.

Instance pins follow the kit's .subckt lines, because the Yosys pin order
differs from them (sg13g2_inv_1 is Y A VDD VSS in SPICE).
"""

import argparse
import json
import re
import sys


# ----------------------------------------------------------------------------
# Kit library
# ----------------------------------------------------------------------------
def read_kit_pins(path):
    pins = {}
    with open(path) as library:
        for line in library:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise SystemExit(f"no .subckt lines in {path}")
    return pins


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
def bit_names(module):
    """Port names first, then public names, then n<bit> for the rest."""
    names = {}
    taken = set()

    def bus_name(name, bits, index):
        base = re.sub(r"[^A-Za-z0-9_]", "_", name)
        return base if len(bits) == 1 else f"{base}{index}"

    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise SystemExit(f"port {name} bit {index} is the constant {bit}")
            if bit in names:
                raise SystemExit(f"port {name} bit {index} shares a net with {names[bit]}")
            names[bit] = bus_name(name, port["bits"], index)
            taken.add(names[bit])

    for name, net in module["netnames"].items():
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            candidate = bus_name(name, net["bits"], index)
            if candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)

    return names


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------
def write_spice(module_name, module, kit_pins, supply, ground, source):
    names = bit_names(module)

    def net(bit, where):
        if not isinstance(bit, int):
            raise SystemExit(f"{where} is tied to the constant {bit}; map constants to tie cells")
        return names.setdefault(bit, f"n{bit}")

    ports = [supply, ground]
    for name, port in module["ports"].items():
        ports += [net(bit, f"port {name}") for bit in port["bits"]]

    lines = [
        f"* {module_name} gate netlist, written by synth/netlist_spice.py from {source}",
        "",
        f".subckt {module_name} {' '.join(ports)}",
    ]

    for number, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_pins:
            raise SystemExit(f"cell {cell_name} is {kind}, which the kit library lacks")
        nodes = []
        for pin in kit_pins[kind]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"cell {cell_name} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0], f"cell {cell_name} pin {pin}"))
            else:
                raise SystemExit(f"cell {cell_name} ({kind}) leaves pin {pin} open")
        extra = set(cell["connections"]) - set(kit_pins[kind])
        if extra:
            raise SystemExit(f"cell {cell_name} ({kind}) has pins {sorted(extra)} unknown to the kit")
        lines.append(f"x{number:03d} {' '.join(nodes)} {kind}")

    lines += [f".ends {module_name}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="netlist from write_json")
    parser.add_argument("kit", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="pufrise_seq")
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()

    with open(arguments.json) as netlist:
        modules = json.load(netlist)["modules"]
    if arguments.top not in modules:
        raise SystemExit(f"module {arguments.top} is not in {arguments.json}")

    text = write_spice(arguments.top, modules[arguments.top], read_kit_pins(arguments.kit),
                       arguments.supply, arguments.ground, arguments.json)
    with open(arguments.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
