#!/usr/bin/env python3
"""Cell-level SPICE subcircuit from a Yosys JSON netlist, in the kit's port order."""

import argparse
import json
import re
import sys


def read_kit_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise ValueError(f"no .subckt found in {spice_path}")
    return ports


def net_name(bit, names):
    if bit in ("0", "1", "x", "z"):
        raise ValueError(f"constant bit '{bit}' left in the netlist: map it to a tie cell first")
    return names.get(bit, f"n{bit}")


# estimated wire load of a net inside the placed logic: a few um of Metal1/Metal2 for the net, plus
# a stub for each cell input it reaches
WIRE_BASE_FF = 2.0
WIRE_PER_SINK_FF = 1.0


def wire_loads(module, names):
    """{net name: estimated wire capacitance in fF} for every net that a cell output drives."""
    driven = {}
    sinks = {}
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not directions:
            raise ValueError(f"cell {cell_name} has no port directions: its wire loads cannot be estimated")
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                raise ValueError(f"pin {pin} of {cell_name} has no direction")
            for bit in bits:
                if bit in ("0", "1", "x", "z"):
                    continue
                if directions[pin] == "output":
                    driven[bit] = True
                else:
                    sinks[bit] = sinks.get(bit, 0) + 1
    return {net_name(bit, names): WIRE_BASE_FF + WIRE_PER_SINK_FF * sinks.get(bit, 0)
            for bit in driven}


def convert(netlist, kit_ports, top, supply, ground, title, buffer="sg13g2_buf_1"):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]

    # name each net after a port or a named wire, else after its bit number
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a bus; the macro's logic ports are single bits")
        names.setdefault(port["bits"][0], name)
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label)
            names.setdefault(bit, label)

    ports = list(module["ports"])
    lines = [f"* {title}", f".subckt {top} {' '.join(ports)} {supply} {ground}"]

    # a port that Yosys merged onto another port's net is driven from it through a kit buffer,
    # since a SPICE subcircuit cannot join two of its ports without an element
    aliases = []
    for name, port in module["ports"].items():
        bit = port["bits"][0]
        if names[bit] != name:
            if port["direction"] != "output":
                raise ValueError(f"input port {name} shares its net with port {names[bit]}")
            aliases.append((name, names[bit]))
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_ports:
            raise ValueError(f"cell {cell_name} is a {kind}, which the kit's SPICE does not define")
        nets = []
        for pin in kit_ports[kind]:
            if pin == "VDD":
                nets.append(supply)
            elif pin == "VSS":
                nets.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {cell_name} is not a single bit")
                nets.append(net_name(bits[0], names))
            else:
                raise ValueError(f"pin {pin} of {cell_name} ({kind}) is not connected")
        lines.append(f"X{index} {' '.join(nets)} {kind}")
    if aliases and buffer not in kit_ports:
        raise ValueError(f"ports {', '.join(a for a, _ in aliases)} need the buffer {buffer}, which the kit lacks")
    for number, (name, source) in enumerate(aliases):
        pins = {"A": source, "X": name, "VDD": supply, "VSS": ground}
        try:
            nets = [pins[pin] for pin in kit_ports[buffer]]
        except KeyError as error:
            raise ValueError(f"{buffer} has a pin {error} other than A, X, VDD and VSS") from error
        lines.append(f"Xalias{number} {' '.join(nets)} {buffer}")

    # estimated wire loads, as the kit's corner-following capacitor
    for number, (net, farads) in enumerate(sorted(wire_loads(module, names).items())):
        lines.append(f"XCw{number} {net} {ground} cparasitic c={farads:g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="voutc")
    parser.add_argument("--ground", default="gnd")
    parser.add_argument("--title", default="generated netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        text = convert(netlist, read_kit_ports(args.kit_spice), args.top,
                       args.supply, args.ground, args.title)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"json2spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("X") and not line.startswith("XCw"))
    print(f"json2spice: {args.output}: {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
