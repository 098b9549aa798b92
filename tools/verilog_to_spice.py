#!/usr/bin/env python3
"""Convert a flat Yosys gate netlist of sg13g2 standard cells to a SPICE subcircuit.

The output instantiates the kit's cells by name, so the kit's cell netlist must be included beside it.
"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vddd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:=#{}])
  """,
    re.VERBOSE | re.DOTALL,
)


class ConversionError(Exception):
    pass


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "attribute":
            raise ConversionError("attributes are not supported, write the netlist with -noattr")
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise ConversionError("unexpected end of netlist")
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise ConversionError(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "constant" or not value.isdigit():
            raise ConversionError(f"expected an integer, found {value!r}")
        return int(value)

    def optional_range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.integer()
        self.take(":")
        low = self.integer()
        self.take("]")
        return high, low

    def net(self):
        """One bit of a net: a name, optionally with a constant bit select."""
        kind, value = self.peek()
        if kind == "constant":
            raise ConversionError(f"constant {value!r} on a net, map constants to tie cells")
        if value == "{":
            raise ConversionError("concatenations are not supported")
        base = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.integer()
            if self.peek()[1] == ":":
                raise ConversionError(f"part select on {base} is not supported, split the nets")
            self.take("]")
            return (base, bit)
        return (base, None)


def parse_module(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] is not None:
        parser.take("module")
        module = {"name": parser.name(), "ports": [], "directions": {}, "widths": {},
                  "instances": [], "assigns": []}
        parser.take("(")
        while parser.peek()[1] != ")":
            module["ports"].append(parser.name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")

        while True:
            kind, value = parser.peek()
            if value == "endmodule":
                parser.take()
                break
            if value in ("input", "output", "inout", "wire"):
                parser.take()
                width = parser.optional_range()
                names = [parser.name()]
                while parser.peek()[1] == ",":
                    parser.take(",")
                    names.append(parser.name())
                parser.take(";")
                for net_name in names:
                    if value != "wire":
                        if value == "inout":
                            raise ConversionError(f"inout port {net_name} is not supported")
                        module["directions"][net_name] = value
                    module["widths"][net_name] = width
            elif value == "assign":
                parser.take()
                left = parser.net()
                parser.take("=")
                right = parser.net()
                if parser.peek()[1] != ";":
                    raise ConversionError(f"assign to {left[0]} is not a plain net and cannot be expressed")
                parser.take(";")
                module["assigns"].append((left, right))
            elif kind == "name":
                cell = parser.name()
                if parser.peek()[1] == "#":
                    raise ConversionError(f"parameters on {cell} are not supported")
                instance = parser.name()
                parser.take("(")
                pins = {}
                while parser.peek()[1] != ")":
                    parser.take(".")
                    pin = parser.name()
                    parser.take("(")
                    if parser.peek()[1] == ")":
                        raise ConversionError(f"{instance}: pin {pin} of {cell} is unconnected")
                    net = parser.net()
                    parser.take(")")
                    if pin in pins:
                        raise ConversionError(f"{instance}: pin {pin} connected twice")
                    pins[pin] = net
                    if parser.peek()[1] == ",":
                        parser.take(",")
                parser.take(")")
                parser.take(";")
                module["instances"].append((cell, instance, pins))
            else:
                raise ConversionError(f"unsupported statement starting with {value!r}")
        modules.append(module)
    if len(modules) != 1:
        raise ConversionError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def read_cell_pins(spice_path):
    cells = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                cells[fields[1]] = fields[2:]
    if not cells:
        raise ConversionError(f"no .subckt lines in {spice_path}")
    return cells


def spice_name(base, bit):
    text = base if bit is None else f"{base}_{bit}"
    text = re.sub(r"\[(\d+)\]", r"_\1", text)
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text.lower()


class NetMap:
    """Union of nets joined by assign statements, each set named after one member."""

    def __init__(self, module):
        self.module = module
        self.parent = {}

    def key(self, net):
        base, bit = net
        if base not in self.module["widths"]:
            raise ConversionError(f"net {base} is not declared")
        width = self.module["widths"][base]
        if width is None and bit is not None:
            raise ConversionError(f"bit select on scalar net {base}")
        if width is not None:
            if bit is None:
                raise ConversionError(f"vector net {base} used whole, split the nets")
            high, low = width
            if not min(high, low) <= bit <= max(high, low):
                raise ConversionError(f"bit {bit} outside {base}[{high}:{low}]")
        return (base, bit)

    def find(self, net):
        net = self.key(net)
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right):
        root_left, root_right = self.find(left), self.find(right)
        if root_left == root_right:
            return
        ports = self.module["directions"]
        if root_left[0] in ports and root_right[0] in ports:
            raise ConversionError(f"assign joins ports {root_left[0]} and {root_right[0]}, "
                                  "which a subcircuit cannot express without a buffer")
        # the set takes the port name where there is one, otherwise the smaller name
        if root_right[0] in ports or (root_left[0] not in ports and root_right < root_left):
            root_left, root_right = root_right, root_left
        self.parent[root_right] = root_left


def convert(module, cells):
    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError(f"port {port} has no direction")
        if module["widths"][port] is not None:
            raise ConversionError(f"port {port} is a vector, split the port nets")
        if spice_name(port, None) in SUPPLY_PINS.values():
            raise ConversionError(f"port {port} collides with a supply name")

    nets = NetMap(module)
    for left, right in module["assigns"]:
        nets.join(left, right)

    names = {}

    def net_name(net):
        root = nets.find(net)
        name = spice_name(*root)
        if names.setdefault(name, root) != root:
            raise ConversionError(f"nets {names[name]} and {root} both map to {name}")
        return name

    for port in module["ports"]:
        net_name((port, None))

    lines = []
    instance_names = set()
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise ConversionError(f"{instance}: cell {cell} is not in the kit netlist")
        order = cells[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLY_PINS]
        missing = [pin for pin in signal_pins if pin not in pins]
        if missing:
            raise ConversionError(f"{instance}: pins {', '.join(missing)} of {cell} are unconnected")
        unknown = [pin for pin in pins if pin not in order or pin in SUPPLY_PINS]
        if unknown:
            raise ConversionError(f"{instance}: {cell} has no signal pin {', '.join(unknown)}")
        connections = [SUPPLY_PINS[pin] if pin in SUPPLY_PINS else net_name(pins[pin])
                       for pin in order]
        name = "x" + spice_name(instance, None)
        if name in instance_names:
            raise ConversionError(f"instance name {name} is used twice")
        instance_names.add(name)
        lines.append(f"{name} {' '.join(connections)} {cell}")

    header = " ".join([module["name"], *SUPPLY_PINS.values(),
                       *(spice_name(port, None) for port in module["ports"])])
    return "\n".join([f".subckt {header}", *lines, ".ends", ""])


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("netlist", type=Path, help="gate netlist written by Yosys")
    arguments.add_argument("-o", "--output", type=Path, required=True)
    arguments.add_argument("--cells", type=Path,
                           help="kit cell netlist (default: under $PDK_ROOT)")
    options = arguments.parse_args()

    cell_netlist = options.cells
    if cell_netlist is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("error: PDK_ROOT is not set and --cells was not given")
        cell_netlist = Path(os.environ["PDK_ROOT"]) / KIT_SPICE

    try:
        module = parse_module(options.netlist.read_text())
        text = convert(module, read_cell_pins(cell_netlist))
    except ConversionError as error:
        sys.exit(f"error: {options.netlist}: {error}")

    source = options.netlist.name
    options.output.write_text(f"* {module['name']} from {source}, kit cells by name\n" + text)


if __name__ == "__main__":
    main()
