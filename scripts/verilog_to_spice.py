#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# verilog_to_spice.py  gate-level Verilog to a SPICE subcircuit of kit cells
# ------------------------------------------------------------------------------------------
"""Convert a flat gate-level Verilog netlist into a SPICE subcircuit.

Each instance becomes an X line whose nodes follow the port order of the cell's .subckt in
the cell library, read from that file. Bus ports are flattened as NAME0, NAME1, ... in
ascending bit order, and the supply pins are appended to the subcircuit's port list.
"""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ---- cell library -------------------------------------------------------------------------

def read_cell_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE library."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = ports
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_output_pins(path):
    """Return {cell: {pin, ...}} of the output pins in a Liberty file."""
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    token = re.compile(r'(\w+)\s*\(\s*"?([\w\[\]]*)"?\s*\)\s*\{|\{|\}|direction\s*:\s*"?(\w+)"?')
    stack = []
    outputs = {}
    for match in token.finditer(text):
        group, name, direction = match.group(1), match.group(2), match.group(3)
        if group is not None:
            stack.append((group, name))
        elif direction is not None:
            kinds = [kind for kind, _ in stack]
            if direction == "output" and kinds[-2:] == ["cell", "pin"]:
                outputs.setdefault(stack[-2][1], set()).add(stack[-1][1])
        elif match.group(0) == "{":
            stack.append(("", ""))
        elif stack:
            stack.pop()
    return outputs


# ---- Verilog reader -----------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_$][\w$]*)
  | (?P<symbol>[()\[\]{};,.:=\#])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.X)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r}")
        value = match.group()
        tokens.append(value[1:] if kind == "escaped" else value)
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def integer(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"expected a number, found {token!r}")
        return int(token)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.integer()
        self.take(":")
        low = self.integer()
        self.take("]")
        return (min(high, low), max(high, low))

    def reference(self):
        """Parse a net reference: name, name[bit] or a constant."""
        token = self.take()
        if token in ("{", ")", ",", ";"):
            raise NetlistError(f"unsupported connection starting with {token!r}")
        if "'" in token:
            return ("const", token)
        if self.peek() == "[":
            self.take("[")
            bit = self.integer()
            self.take("]")
            return ("bit", token, bit)
        return ("net", token)


def parse_module(text, top=None):
    """Return the named module (or the only one) as a dict."""
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek() is not None:
        if parser.take() != "module":
            continue
        module = {"name": parser.take(), "ports": [], "width": {}, "direction": {},
                  "instances": [], "assigns": []}
        if parser.peek() == "(":
            parser.take("(")
            while parser.peek() != ")":
                module["ports"].append(parser.take())
                if parser.peek() != ")":
                    parser.take(",")
            parser.take(")")
        parser.take(";")
        parse_body(parser, module)
        modules.append(module)
    if not modules:
        raise NetlistError("no module found")
    if top is None:
        if len(modules) > 1:
            raise NetlistError("several modules found, name the top one")
        return modules[0]
    for module in modules:
        if module["name"] == top:
            return module
    raise NetlistError(f"module {top} not found")


def parse_body(parser, module):
    while True:
        keyword = parser.take()
        if keyword == "endmodule":
            return
        if keyword in ("input", "output", "inout", "wire"):
            span = parser.range()
            while True:
                name = parser.take()
                module["width"][name] = span
                if keyword != "wire":
                    module["direction"][name] = keyword
                if parser.take() == ";":
                    break
        elif keyword == "assign":
            left = parser.reference()
            parser.take("=")
            right = parser.reference()
            parser.take(";")
            module["assigns"].append((left, right))
        else:
            if parser.peek() == "#":
                raise NetlistError(f"parameterised instance of {keyword} is not a kit cell")
            name = parser.take()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                if parser.peek() == ")":
                    reference = None
                else:
                    reference = parser.reference()
                parser.take(")")
                if reference is not None:
                    pins[pin] = reference
                if parser.peek() != ")":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module["instances"].append((keyword, name, pins))


# ---- net naming ---------------------------------------------------------------------------

def bit_name(name, bit):
    return f"{name}{bit}" if bit is not None else name


def spice_name(text):
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return cleaned if re.match(r"[A-Za-z]", cleaned) else "n" + cleaned


class Nets:
    """Map Verilog bits to unique SPICE node names, ports keeping their own names."""

    def __init__(self, module):
        self.module = module
        self.alias = {}
        self.names = {}
        self.used = set()

    def key(self, reference):
        kind = reference[0]
        if kind == "const":
            raise NetlistError(f"constant {reference[1]} in the netlist, map it to tie cells")
        name = reference[1]
        span = self.module["width"].get(name)
        if kind == "bit":
            if span is None or not span[0] <= reference[2] <= span[1]:
                raise NetlistError(f"{name}[{reference[2]}] is not declared")
            return (name, reference[2])
        if span is not None and span[0] != span[1]:
            raise NetlistError(f"bus {name} connected to a single pin")
        if name not in self.module["width"]:
            raise NetlistError(f"net {name} is not declared")
        return (name, span[0] if span else None)

    def find(self, key):
        while key in self.alias:
            key = self.alias[key]
        return key

    def join(self, left, right):
        left, right = self.find(self.key(left)), self.find(self.key(right))
        if left == right:
            return
        left_port = left[0] in self.module["direction"]
        right_port = right[0] in self.module["direction"]
        if left_port and right_port:
            raise NetlistError(f"ports {bit_name(*left)} and {bit_name(*right)} are shorted")
        if left_port:
            self.alias[right] = left
        else:
            self.alias[left] = right

    def claim(self, text):
        name = spice_name(text)
        candidate, suffix = name, 1
        while candidate.lower() in self.used:
            candidate, suffix = f"{name}_{suffix}", suffix + 1
        self.used.add(candidate.lower())
        return candidate

    def node(self, reference):
        key = self.find(self.key(reference))
        if key not in self.names:
            self.names[key] = self.claim(bit_name(*key))
        return self.names[key]


# ---- conversion ---------------------------------------------------------------------------

def convert(verilog_text, cell_ports, output_pins, top=None, power="VDDD", ground="VSS",
            cell_power="VDD", cell_ground="VSS", source="netlist"):
    module = parse_module(verilog_text, top)
    nets = Nets(module)
    for supply in (power, ground):
        nets.used.add(supply.lower())

    ports = []
    for port in module["ports"]:
        if port not in module["direction"]:
            raise NetlistError(f"port {port} has no direction")
        span = module["width"][port]
        bits = [None] if span is None else range(span[0], span[1] + 1)
        for bit in bits:
            ports.append(("net", port) if bit is None else ("bit", port, bit))
    port_names = [nets.node(reference) for reference in ports]
    for reference, name in zip(ports, port_names):
        if name != bit_name(*nets.key(reference)):
            raise NetlistError(f"port {name} clashes with another name")

    for left, right in module["assigns"]:
        nets.join(left, right)

    lines = []
    instance_names = set()
    for cell, name, pins in module["instances"]:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} of {name} is not in the cell library")
        spice_pins = cell_ports[cell]
        unknown = set(pins) - set(spice_pins)
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} are not ports of {cell}")
        nodes = []
        for pin in spice_pins:
            if pin == cell_power:
                nodes.append(power)
            elif pin == cell_ground:
                nodes.append(ground)
            elif pin in pins:
                nodes.append(nets.node(pins[pin]))
            elif pin in output_pins.get(cell, set()):
                nodes.append(nets.claim(f"{name}_{pin}_open"))
            else:
                raise NetlistError(f"{name}: input pin {pin} of {cell} is not connected")
        base = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        instance, suffix = base, 1
        while instance.lower() in instance_names:
            instance, suffix = f"{base}_{suffix}", suffix + 1
        instance_names.add(instance.lower())
        lines.append(" ".join([instance] + nodes + [cell]))

    header = [
        f"* {module['name']}: {len(lines)} kit cells, converted from {source}",
        f".subckt {module['name']} " + " ".join(port_names + [power, ground]),
    ]
    return "\n".join(header + lines + [f".ends {module['name']}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="flat gate-level netlist")
    parser.add_argument("--cells", required=True, help="SPICE library of the cells")
    parser.add_argument("--liberty", help="Liberty file, lets output pins stay open")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--power", default="VDDD", help="supply node of the subcircuit")
    parser.add_argument("--ground", default="VSS", help="ground node of the subcircuit")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        verilog_text = Path(args.verilog).read_text()
        cell_ports = read_cell_ports(args.cells)
        output_pins = read_output_pins(args.liberty) if args.liberty else {}
        spice = convert(verilog_text, cell_ports, output_pins, top=args.top,
                        power=args.power, ground=args.ground, source=Path(args.verilog).name)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
