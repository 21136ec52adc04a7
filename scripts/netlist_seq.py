#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netlist_seq.py   Yosys JSON netlist to kit-cell SPICE
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit cell library
# ---------------------------------------------------------------------------

def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit cell netlist."""
    lines = []
    with open(spice_path, encoding="ascii", errors="replace") as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)

    pins = {}
    for text in lines:
        fields = text.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        name = fields[1]
        order = [field for field in fields[2:] if "=" not in field]
        if name in pins:
            raise NetlistError(f"{spice_path}: cell {name} defined twice")
        pins[name] = order

    if not pins:
        raise NetlistError(f"{spice_path}: no .subckt found")
    return pins


# ---------------------------------------------------------------------------
# Net names
# ---------------------------------------------------------------------------

def spice_name(name):
    """Node name ngspice accepts, e.g. count[2] becomes count_2."""
    text = name.lstrip("\\")
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text.lower()


def bit_label(name, bits, index):
    return name if len(bits) == 1 else f"{name}[{index}]"


def name_nets(module, supplies):
    """One SPICE node name per Yosys bit, ports first, then named wires."""
    names = {}
    taken = {supply.lower(): supply for supply in supplies}

    def claim(bit, label):
        node = spice_name(label)
        if node in taken and taken[node] != bit:
            raise NetlistError(f"node name {node} is used twice")
        taken[node] = bit
        names[bit] = node

    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"port {port} shares a net with another port")
            claim(bit, bit_label(port, info["bits"], index))

    public = sorted(
        (name for name, info in module["netnames"].items() if not info.get("hide_name")),
        key=lambda name: ("[" in name, len(name), name),
    )
    for name in public:
        bits = module["netnames"][name]["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            claim(bit, bit_label(name, bits, index))

    return names, taken


# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

def convert(design, top, cell_pins, supply, ground):
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = design["modules"][top]

    names, taken = name_nets(module, (supply, ground))

    def node_of(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} left on a cell pin; run hilomap")
        if bit not in names:
            node = f"n{bit}"
            if node in taken:
                raise NetlistError(f"node name {node} is used twice")
            taken[node] = bit
            names[bit] = node
        return names[bit]

    ports = [supply, ground]
    for port, info in module["ports"].items():
        ports.extend(names[bit] for bit in info["bits"])

    instances = []
    anonymous = 0
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name} of type {kind} is not a kit cell")

        if cell_name.startswith("$"):
            instance = f"Xu{anonymous}"
            anonymous += 1
        else:
            instance = "X" + spice_name(cell_name)

        connections = cell["connections"]
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"{cell_name}: pins {sorted(unknown)} not in {kind}")

        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{cell_name}.{pin} is {len(bits)} bits wide")
                nodes.append(node_of(bits[0]))
            elif cell.get("port_directions", {}).get(pin) == "output":
                nodes.append(f"nc_{instance.lower()}_{pin.lower()}")
            else:
                raise NetlistError(f"{cell_name}: pin {pin} of {kind} is not connected")

        instances.append((instance, nodes, kind))

    if len({instance for instance, _, _ in instances}) != len(instances):
        raise NetlistError("instance names are not unique")
    if not instances:
        raise NetlistError(f"module {top} has no cells")

    return ports, instances


def write_spice(path, source, top, ports, instances):
    rule = "* " + "-" * 75
    lines = [
        rule,
        f"* {Path(path).name}   {top} netlist of kit standard cells",
        rule,
        f"* Generated from {source} by scripts/netlist_seq.py",
        "",
        f".subckt {top} " + " ".join(ports),
    ]
    width = max(len(instance) for instance, _, _ in instances)
    for instance, nodes, kind in instances:
        lines.append(f"{instance:<{width}} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    lines.append("")
    Path(path).write_text("\n".join(lines), encoding="ascii")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to kit-cell SPICE")
    parser.add_argument("--json", required=True, help="netlist from write_json")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE netlist")
    parser.add_argument("--output", required=True, help="SPICE netlist to write")
    parser.add_argument("--top", default="ib_seq")
    parser.add_argument("--supply", default="dvdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        with open(args.json, encoding="utf-8") as handle:
            design = json.load(handle)
        cell_pins = read_cell_pins(args.cells)
        ports, instances = convert(design, args.top, cell_pins, args.supply, args.ground)
        write_spice(args.output, args.json, args.top, ports, instances)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_seq.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
