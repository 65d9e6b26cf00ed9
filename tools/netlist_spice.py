#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
DEFAULT_TOP = "lm_ctrl"
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# KIT PORT ORDER

def read_kit_ports(path):
    """Map each .subckt of the kit file to its port list."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE file not found: {path}")
    ports = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words or words[0].lower() != ".subckt":
            continue
        # A port list may continue on '+' lines.
        while index < len(lines) and lines[index].startswith("+"):
            words += lines[index][1:].split()
            index += 1
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# NAMES

def sanitize(name):
    text = re.sub(r"\[(\d+)\]", r"_\1", name)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    text = re.sub(r"_+", "_", text).strip("_")
    if not text or text[0].isdigit():
        text = "n" + text
    return text


def bit_names(name, entry):
    """Yield (bit, name of that bit) for a port or netname entry."""
    bits = entry["bits"]
    if not isinstance(bits, list):
        raise NetlistError(f"bits of {name} are not a list")
    if len(bits) == 1:
        yield bits[0], name
        return
    offset = int(entry.get("offset", 0))
    upto = bool(entry.get("upto", 0))
    for position, bit in enumerate(bits):
        index = offset + (len(bits) - 1 - position if upto else position)
        yield bit, f"{name}_{index}"


class NameTable:
    """Unique SPICE names, compared without case as ngspice does."""

    def __init__(self, reserved):
        self.used = {word.lower() for word in reserved}

    def claim(self, wanted):
        name = wanted
        suffix = 1
        while name.lower() in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        return name


# JSON

def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no 'modules' object")
    return design


def is_set(value):
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def find_top(design, expected):
    modules = design["modules"]
    tops = []
    others = []
    for name, module in modules.items():
        attributes = module.get("attributes", {})
        if is_set(attributes.get("blackbox", 0)):
            continue
        if is_set(attributes.get("top", 0)):
            tops.append(name)
        else:
            others.append(name)
    if not tops:
        raise NetlistError("no module is marked as top")
    if len(tops) > 1:
        raise NetlistError(f"several top modules: {', '.join(tops)}")
    if tops[0] != expected:
        raise NetlistError(f"top module is {tops[0]}, expected {expected}")
    if others:
        raise NetlistError(f"netlist is not flat, modules besides the top: {', '.join(others)}")
    return modules[expected]


# NETLIST

def build_subckt(design, kit_ports, top, source):
    module = find_top(design, top)
    try:
        return write_module(module, kit_ports, top, source)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NetlistError(f"malformed module {top}: {error!r}") from None


def write_module(module, kit_ports, top, source):
    ports = module["ports"]
    cells = module["cells"]
    netnames = module.get("netnames", {})

    names = NameTable(["vdd", "vss", "0", "gnd"])
    net_of = {}
    port_nodes = []
    drivers = {}

    def add_driver(bit, what):
        if bit in drivers:
            raise NetlistError(f"net {net_of.get(bit, bit)} has two drivers: {drivers[bit]} and {what}")
        drivers[bit] = what

    # Ports
    outputs = []
    for port, entry in ports.items():
        if port.lower() in ("vdd", "vss"):
            raise NetlistError(f"port {port} clashes with the supply names")
        direction = entry["direction"]
        for bit, name in bit_names(port, entry):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to constant '{bit}'; drive it from a cell")
            if bit in net_of:
                raise NetlistError(f"ports {net_of[bit]} and {name} are the same net; put a buffer between them")
            net_of[bit] = names.claim(sanitize(name))
            port_nodes.append(net_of[bit])
            if direction in ("input", "inout"):
                add_driver(bit, f"port {name}")
            if direction in ("output", "inout"):
                outputs.append((bit, name))

    # Internal nets, scalar names ahead of bus bits ahead of hidden names
    candidates = {}
    for netname, entry in netnames.items():
        hidden = is_set(entry.get("hide_name", 0))
        rank = 2 if hidden else (0 if len(entry["bits"]) == 1 else 1)
        for bit, name in bit_names(netname, entry):
            if isinstance(bit, str) or bit in net_of:
                continue
            if hidden:
                name = f"n{bit}"
            choice = (rank, name)
            if bit not in candidates or choice < candidates[bit]:
                candidates[bit] = choice

    def net(bit):
        if bit not in net_of:
            wanted = candidates.get(bit, (2, f"n{bit}"))[1]
            net_of[bit] = names.claim(sanitize(wanted))
        return net_of[bit]

    # Cells
    instances = NameTable([])
    loads = []
    lines = []
    for serial, (cell_name, cell) in enumerate(cells.items(), start=1):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {cell_name}: type {kind} is not defined in the kit SPICE")
        order = kit_ports[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions")
        if not isinstance(directions, dict):
            raise NetlistError(f"cell {cell_name}: no port_directions")
        signal_ports = [port for port in order if port not in SUPPLIES]
        for port in connections:
            if port in SUPPLIES:
                raise NetlistError(f"cell {cell_name}: supply pin {port} must not be connected in the netlist")
            if port not in signal_ports:
                raise NetlistError(f"cell {cell_name}: {kind} has no port {port}")
        hidden = is_set(cell.get("hide_name", 0))
        instance = instances.claim("x" + (f"u{serial}" if hidden else sanitize(cell_name)))
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(port.lower())
                continue
            bits = connections.get(port)
            if not bits or bits[0] in ("x", "z"):
                raise NetlistError(f"cell {cell_name}: port {port} of {kind} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: port {port} has {len(bits)} bits")
            bit = bits[0]
            if bit in ("0", "1"):
                raise NetlistError(
                    f"cell {cell_name}: port {port} is tied to constant '{bit}' with no tie cell")
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name}: port {port} has bit {bit!r}")
            direction = directions.get(port)
            if direction in ("output", "inout"):
                add_driver(bit, f"{cell_name}.{port}")
            if direction in ("input", "inout"):
                loads.append((bit, f"{cell_name}.{port}"))
            if direction not in ("input", "output", "inout"):
                raise NetlistError(f"cell {cell_name}: port {port} has no direction")
            nodes.append(net(bit))
        lines.append(" ".join([instance] + nodes + [kind]))

    # Every load and every output needs a driver
    for bit, what in loads + outputs:
        if bit not in drivers:
            raise NetlistError(f"{what} is on net {net(bit)}, which nothing drives")

    header = [f"* Generated by tools/netlist_spice.py from {source}. Do not edit."]
    return "\n".join(header + wrap(f".subckt {top}", port_nodes + ["vdd", "vss"])
                     + lines + [f".ends {top}", ""])


def wrap(first, words):
    lines = [first]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+")
        lines[-1] += " " + word
    return lines


# COMMAND LINE

def default_kit_spice():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / KIT_SPICE if root else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON of kit cells to one SPICE subcircuit")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit-spice", help="kit standard-cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--top", default=DEFAULT_TOP)
    args = parser.parse_args(argv)

    try:
        kit_spice = args.kit_spice or default_kit_spice()
        if kit_spice is None:
            raise NetlistError("PDK_ROOT is not set and --kit-spice is not given")
        kit_ports = read_kit_ports(kit_spice)
        design = load_design(args.json)
        text = build_subckt(design, kit_ports, args.top, args.json)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
