#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};:,.=]")


class NetlistError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} {path} does not exist")
    return path.read_text()


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library."""
    lines = []
    for raw in read_text(path, "cell library").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            ports[words[1]] = pins
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"cannot parse {gap.strip()[:40]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"cannot parse {text[position:].strip()[:40]!r}")
    return tokens


def plain(name):
    return name[1:] if name.startswith("\\") else name


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number, found {token!r}")
        return int(token)

    def name(self):
        token = self.take()
        if not (token.startswith("\\") or re.match(r"[A-Za-z_]", token)):
            raise NetlistError(f"expected a name, found {token!r}")
        return plain(token)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def bit(self):
        """One net bit as (name, index) or a constant as ('const', text)."""
        token = self.peek()
        if token is not None and "'" in token:
            self.take()
            return ("const", token)
        if token == "{":
            raise NetlistError("concatenations are not supported on a cell pin")
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            index = self.number()
            if self.peek() == ":":
                raise NetlistError(f"a part select of {name} is not supported on a cell pin")
            self.take("]")
            return (name, index)
        return (name, None)


def parse_netlist(text, top=None):
    """Module ports, declared widths, aliases and cell instances of a flat gate netlist."""
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek() is not None:
        parser.take("module")
        module = {"name": parser.name(), "order": [], "ports": {}, "wires": {}, "aliases": [], "cells": []}
        if parser.peek() == "(":
            parser.take("(")
            while parser.peek() != ")":
                module["order"].append(parser.name())
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
        parser.take(";")

        while parser.peek() != "endmodule":
            keyword = parser.take()
            if keyword in ("input", "output", "inout", "wire"):
                width = parser.range()
                names = [parser.name()]
                while parser.peek() == ",":
                    parser.take(",")
                    names.append(parser.name())
                parser.take(";")
                for name in names:
                    if keyword == "wire":
                        module["wires"][name] = width
                    else:
                        module["ports"][name] = (keyword, width)
            elif keyword == "assign":
                left = parser.bit()
                parser.take("=")
                right = parser.bit()
                parser.take(";")
                module["aliases"].append((left, right))
            elif re.match(r"[A-Za-z_\\]", keyword):
                instance = parser.name()
                parser.take("(")
                pins = []
                while parser.peek() != ")":
                    parser.take(".")
                    pin = parser.name()
                    parser.take("(")
                    net = None if parser.peek() == ")" else parser.bit()
                    parser.take(")")
                    pins.append((pin, net))
                    if parser.peek() == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                module["cells"].append({"type": plain(keyword), "name": instance, "pins": pins})
            else:
                raise NetlistError(f"unexpected {keyword!r} in module {module['name']}")
        parser.take("endmodule")
        modules.append(module)

    if not modules:
        raise NetlistError("no module in the netlist")
    if top is None:
        if len(modules) != 1:
            raise NetlistError("several modules; name the top one")
        return modules[0]
    for module in modules:
        if module["name"] == top:
            return module
    raise NetlistError(f"module {top} not found")


def spice_name(name, index=None):
    """SPICE node name of an internal net bit."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}_{index}"


def port_name(name, index):
    """SPICE node name of a port bit (dac_p[9] is dac_p9)."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}"


def port_bits(module):
    """Port bits in header order, vectors from their first declared bit."""
    bits = []
    for name in module["order"]:
        if name not in module["ports"]:
            raise NetlistError(f"port {name} has no direction")
        width = module["ports"][name][1]
        if width is None:
            bits.append((name, None))
        else:
            high, low = width
            step = -1 if high >= low else 1
            bits.extend((name, index) for index in range(high, low + step, step))
    return bits


def convert(module, cell_ports):
    """Port nodes, instance lines and cell counts, every cell's pins in library order."""
    ports = port_bits(module)
    port_nodes = {bit: port_name(*bit) for bit in ports}
    owners = {}

    def claim(name, bit):
        if owners.setdefault(name, bit) != bit:
            raise NetlistError(f"nets {owners[name][0]} and {bit[0]} both become node {name}")
        return name

    for supply in SUPPLIES.values():
        claim(supply, (supply, "supply"))
    for bit, name in port_nodes.items():
        claim(name, bit)

    # Group aliased nets
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module["aliases"]:
        if "const" in (left[0], right[0]):
            raise NetlistError(f"constant assigned to {left[0]}; map constants to tie cells")
        first, second = find(left), find(right)
        if first == second:
            continue
        if first in port_nodes and second in port_nodes:
            raise NetlistError(f"ports {port_nodes[first]} and {port_nodes[second]} are shorted; buffer one of them")
        if second in port_nodes:
            first, second = second, first
        parent[second] = first

    def node(bit):
        if bit[0] == "const":
            raise NetlistError(f"constant {bit[1]} on a cell pin; map constants to tie cells")
        root = find(bit)
        if root in port_nodes:
            return port_nodes[root]
        name, index = root
        if name in module["wires"]:
            declared = module["wires"][name]
        elif name in module["ports"]:
            declared = module["ports"][name][1]
        else:
            raise NetlistError(f"net {name} is not declared")
        if index is not None and declared is None:
            raise NetlistError(f"net {name} is a single bit but is indexed")
        if index is None and declared is not None:
            raise NetlistError(f"vector {name} is connected to a single pin")
        return claim(spice_name(name, index), root)

    # Place pins in library order
    lines = []
    used = Counter()
    for cell in module["cells"]:
        kind, instance = cell["type"], cell["name"]
        if kind not in cell_ports:
            raise NetlistError(f"cell {kind} ({instance}) is not in the SPICE library")
        order = cell_ports[kind]
        connections = {}
        for pin, net in cell["pins"]:
            if pin not in order:
                raise NetlistError(f"pin {pin} of {instance} is not a port of {kind} ({' '.join(order)})")
            if pin in connections:
                raise NetlistError(f"pin {pin} of {instance} is connected twice")
            if net is None:
                connections[pin] = claim(f"{spice_name(instance)}_{pin.lower()}_open", (instance, pin))
            else:
                connections[pin] = node(net)
        nodes = []
        for pin in order:
            if pin in connections:
                nodes.append(connections[pin])
            elif pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            else:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {kind}")
        used[kind] += 1

    header = [port_nodes[bit] for bit in ports] + list(SUPPLIES.values())
    return header, lines, used


def write_spice(header, lines, subckt, source):
    out = [f"* {subckt}, written from {source}",
           "* Include the kit's sg13g2_stdcell.spice with this file.",
           f".subckt {subckt} {' '.join(header[:12])}"]
    for start in range(12, len(header), 12):
        out.append("+ " + " ".join(header[start:start + 12]))
    out.extend(lines)
    out.append(f".ends {subckt}")
    return "\n".join(out) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys gate netlist (Verilog)")
    parser.add_argument("library", help="SPICE library of the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default=None, help="module to convert")
    parser.add_argument("--subckt", default="sar_logic_gates", help="name of the subcircuit")
    options = parser.parse_args(arguments)

    try:
        print(f"reading {options.library}")
        cell_ports = read_cell_ports(options.library)
        print(f"  {len(cell_ports)} cells")
        print(f"reading {options.netlist}")
        module = parse_netlist(read_text(options.netlist, "netlist"), options.top)
        print(f"  module {module['name']}, {len(module['cells'])} cells, {len(module['order'])} ports")
        header, lines, used = convert(module, cell_ports)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write subcircuit
    Path(options.output).write_text(write_spice(header, lines, options.subckt, Path(options.netlist).name))
    for kind, count in sorted(used.items()):
        print(f"  {count:4d} {kind}")
    print(f"pin order of {sum(used.values())} instances checked against the library")
    print(f"wrote {options.output} ({options.subckt}, {len(header)} ports)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
