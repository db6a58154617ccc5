"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Port order and element count of every .subckt in a SPICE library."""
    cells = {}
    current = None
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            line += " " + lines[index][1:]
        index += 1
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {current} has no .ends before {line.strip()!r}")
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line.strip()!r}")
            current = words[1]
            cells[current] = {"ports": words[2:], "elements": 0}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a subcircuit: {line.strip()!r}")
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["elements"] += 1
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return cells


def spice_name(name):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    if not cleaned or cleaned[0].isdigit():
        cleaned = "n" + cleaned
    return cleaned


def net_names(module):
    """A SPICE net name for every bit: the port's, else a visible wire's, else bit<N>."""
    names = {}
    used = {"VDD", "VSS"}

    def claim(bit, name):
        if bit in names or not isinstance(bit, int):
            return
        name = spice_name(name)
        candidate, suffix = name, 1
        while candidate.upper() in used:
            suffix += 1
            candidate = f"{name}_{suffix}"
        used.add(candidate.upper())
        names[bit] = candidate

    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            claim(bit, port if len(bits) == 1 else f"{port}_{index}")
    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            claim(bit, wire if len(bits) == 1 else f"{wire}_{index}")
    for cell in module.get("cells", {}).values():
        for bits in cell.get("connections", {}).values():
            for bit in bits:
                claim(bit, f"bit{bit}")
    return names


def convert(netlist, kit, top, order=None):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANT:
                raise NetlistError(f"undriven bit {bit!r} in the netlist")
            return CONSTANT[bit]
        return names[bit]

    declared = list(module["ports"])
    if order is None:
        order = declared
    elif sorted(order) != sorted(declared):
        raise NetlistError(f"port order {' '.join(order)} does not name exactly the ports "
                           f"of {top}: {' '.join(declared)}")
    ports = []
    for port in order:
        ports += [net(bit) for bit in module["ports"][port]["bits"]]

    lines = [f".subckt {top} VDD VSS {' '.join(ports)}"]
    number = 0
    for instance, cell in module.get("cells", {}).items():
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{instance}: cell {kind} is not in the kit's SPICE")
        pins = kit[kind]["ports"]
        connections = cell.get("connections", {})
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{instance}: {kind} has no pin {', '.join(sorted(unknown))}")

        # Tap and fill cells hold no device and are left out, while decap cells stay.
        if kit[kind]["elements"] == 0:
            if connections:
                raise NetlistError(f"{instance}: {kind} holds no device but has connections")
            continue
        number += 1

        directions = dict(cell.get("port_directions", {}))
        for pin, info in modules.get(kind, {}).get("ports", {}).items():
            directions.setdefault(pin, info.get("direction"))
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{instance}: pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif directions.get(pin) == "output":
                nodes.append(f"unconnected_{number}_{pin}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {kind} is not connected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="gatelevel_spice.py")
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("kit", type=Path, help="the kit's SPICE of sky130_fd_sc_hd")
    parser.add_argument("top")
    parser.add_argument("output", type=Path)
    parser.add_argument("--ports", help="the subcircuit's port order after VDD VSS, "
                        "space separated (default: the netlist's)")
    args = parser.parse_args(argv[1:])
    order = args.ports.split() if args.ports is not None else None
    try:
        netlist = json.loads(args.netlist.read_text())
        kit = kit_cells(args.kit.read_text())
        body = convert(netlist, kit, args.top, order)
    except (OSError, json.JSONDecodeError, KeyError, TypeError, AttributeError, NetlistError) as error:
        print(f"gatelevel_spice: {error}", file=sys.stderr)
        return 1
    header = (f"* {args.top}: gate-level netlist of sky130_fd_sc_hd cells\n"
              f"* Generated by scripts/gatelevel_spice.py from {args.netlist.name}; do not edit.\n")
    partial = args.output.with_name(args.output.name + ".partial")
    partial.write_text(header + body)
    partial.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
