#!/usr/bin/env python3
#==============================================================================
# spice_netlist.py  Yosys JSON to a SPICE netlist of kit cells
#==============================================================================

import argparse
import json
import os
import re
import sys

SUBCKT = "wl_code_reg"
PORTS = ["CLK", "RST_N", "LOAD", "CODE[7:0]", "FAST", "PD", "D[7:0]", "FASTQ"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

# Wire estimates per net, before layout
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


class NetlistError(Exception):
    pass


#------------------------------------------------------------------------------
# Kit cell pin order
#------------------------------------------------------------------------------

def kit_cell_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


#------------------------------------------------------------------------------
# Port and net names
#------------------------------------------------------------------------------

def expand_port(spec):
    """CODE[7:0] gives (CODE, [7, ..., 0]); FAST gives (FAST, [None])."""
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", spec)
    if not match:
        return spec, [None]
    high, low = int(match.group(2)), int(match.group(3))
    step = -1 if high >= low else 1
    return match.group(1), list(range(high, low + step, step))


def port_bit_names(module, order):
    """Map each port bit of the module to its flat SPICE name, in subckt order."""
    ports = module.get("ports", {})
    names = []
    bit_name = {}
    seen = set()

    for spec in order:
        base, indices = expand_port(spec)
        if base not in ports:
            raise NetlistError(f"port {base} is not in the synthesised module")
        port = ports[base]
        bits = port["bits"]
        offset = port.get("offset", 0)
        upto = port.get("upto", 0)
        width = len(bits)
        if indices == [None]:
            if width != 1:
                raise NetlistError(f"port {base} has {width} bits, expected one")
            indices = [offset]
        elif sorted(indices) != list(range(offset, offset + width)):
            raise NetlistError(f"port {spec} does not match the module's {width} bits")

        for index in indices:
            position = index - offset
            if upto:
                position = width - 1 - position
            bit = bits[position]
            name = base if width == 1 else f"{base}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port bit {name} is tied to constant {bit}")
            if bit in bit_name:
                raise NetlistError(f"port bit {name} shares a net with {bit_name[bit]}")
            bit_name[bit] = name
            names.append(name)
        seen.add(base)

    extra = sorted(set(ports) - seen)
    if extra:
        raise NetlistError(f"ports not in the subckt order: {', '.join(extra)}")
    return names, bit_name


def net_name(bit, bit_name):
    if isinstance(bit, int):
        return bit_name.get(bit, f"n{bit}")
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    raise NetlistError(f"undefined constant '{bit}' on a cell pin")


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def build_netlist(design, cell_pins, top=SUBCKT, order=PORTS, source="", script=""):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the JSON netlist")
    module = modules[top]

    ports, bit_name = port_bit_names(module, order)
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    instances = []
    pin_count = {}
    counters = {}
    for key in sorted(cells, key=natural_key):
        cell = cells[key]
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {kind} is not in the kit's cell library")
        connections = cell.get("connections", {})

        unknown = sorted(set(connections) - set(cell_pins[kind]))
        if unknown:
            raise NetlistError(f"cell {kind} has no pin {', '.join(unknown)}")

        nodes = []
        for pin in cell_pins[kind]:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {kind} has {len(bits)} bits")
                node = net_name(bits[0], bit_name)
            elif pin in POWER:
                node = POWER[pin]
            else:
                raise NetlistError(f"pin {pin} of {kind} is not connected")
            nodes.append(node)
            if node not in ("VDD", "VSS"):
                pin_count[node] = pin_count.get(node, 0) + 1

        short = kind.replace("sky130_fd_sc_hd__", "")
        number = counters.get(short, 0)
        counters[short] = number + 1
        instances.append(f"X{short}_{number} {' '.join(nodes)} {kind}")

    out = [
        f"* {top}.spice  generated by {script} from {source}",
        "* Generated file: edit the RTL or the script and rebuild, never this file.",
        "",
        f".subckt {top} {' '.join(ports)} VDD VSS",
        "",
        "* cells",
    ]
    out.extend(instances)
    out.append("")
    out.append("* wire estimates")
    for index, node in enumerate(sorted(pin_count, key=natural_key)):
        farads = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[node]
        out.append(f"Cwire{index} {node} VSS {farads:g}f")
    out.append("")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as kit cell instances")
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--cells", help="SPICE file with the cells' .subckt lines")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            design = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        print(f"spice_netlist: cannot read {args.json}: {error}", file=sys.stderr)
        return 1

    try:
        cell_pins = read_cell_pins(args.cells or kit_cell_file())
        text = build_netlist(design, cell_pins, source=args.json, script="flow/spice_netlist.py")
    except (NetlistError, KeyError, TypeError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    with open(args.spice, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
