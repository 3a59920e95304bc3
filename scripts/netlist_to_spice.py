#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TOP_SUPPLIES = ["VDD", "VSS"]
GENERATOR = "scripts/netlist_to_spice.py"


class ConversionError(Exception):
    pass


def default_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    if not Path(path).is_file():
        raise ConversionError(f"cell library {path} not found")
    text = Path(path).read_text()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    cells = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)((?:[ \t]+[^\s=]+)*)", text, re.M | re.I):
        cells[match.group(1)] = match.group(2).split()
    if not cells:
        raise ConversionError(f"no .subckt found in {path}")
    return cells


TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
    """,
    re.X,
)


def tokenize(text):
    # Drop comments and attributes
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise ConversionError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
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
            raise ConversionError("netlist ends early")
        if expected is not None and value != expected:
            raise ConversionError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def take_name(self):
        kind, value = self.peek()
        if kind != "name":
            raise ConversionError(f"expected a name, found {value!r}")
        self.index += 1
        return value

    def take_range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = int(self.take())
        self.take(":")
        low = int(self.take())
        self.take("]")
        step = 1 if high >= low else -1
        return list(range(high, low - step, -step))

    def parse(self):
        """Return (module, ports, directions, widths, instances) of the first module."""
        self.take("module")
        module = self.take_name()
        ports = []
        self.take("(")
        while self.peek()[1] != ")":
            ports.append(self.take_name())
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        directions = {}
        widths = {}
        instances = []
        while True:
            kind, value = self.peek()
            if kind is None:
                raise ConversionError("no endmodule")
            if value == "endmodule":
                self.take()
                break
            if value in ("input", "output", "inout", "wire"):
                self.parse_declaration(directions, widths)
            elif value == "assign":
                raise ConversionError(
                    "assign statement found; map it to a buffer (Yosys insbuf) before conversion"
                )
            elif kind == "name":
                instances.append(self.parse_instance())
            else:
                raise ConversionError(f"unexpected {value!r}")

        for port in ports:
            if port not in directions:
                raise ConversionError(f"port {port} has no direction")
        return module, ports, directions, widths, instances

    def parse_declaration(self, directions, widths):
        keyword = self.take()
        bits = self.take_range()
        names = [self.take_name()]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.take_name())
        self.take(";")
        for name in names:
            if keyword != "wire":
                directions[name] = keyword
            if bits is not None:
                widths[name] = bits

    def parse_instance(self):
        cell = self.take_name()
        if self.peek()[1] == "#":
            raise ConversionError(f"parameters on {cell} are not supported")
        name = self.take_name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take_name()
            self.take("(")
            net = None
            if self.peek()[1] != ")":
                net = self.parse_net(cell, name, pin)
            self.take(")")
            if pin in pins:
                raise ConversionError(f"{name}: pin {pin} connected twice")
            pins[pin] = net
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                raise ConversionError(f"{name}: expected ',' or ')' after pin {pin}")
        self.take(")")
        self.take(";")
        return cell, name, pins

    def parse_net(self, cell, name, pin):
        kind, value = self.peek()
        if kind == "number":
            raise ConversionError(
                f"{name}.{pin} is tied to constant {value}; map constants to tie cells (Yosys hilomap)"
            )
        if kind != "name":
            raise ConversionError(f"{name}.{pin}: cannot connect {value!r}")
        net = self.take_name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            net = f"{net}[{bit}]"
        return net


def spice_name(name, used):
    """Turn a Verilog identifier into a unique SPICE node or instance name."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    candidate = base
    count = 1
    while candidate.upper() in used:
        candidate = f"{base}_{count}"
        count += 1
    used.add(candidate.upper())
    return candidate


def convert(netlist_path, library_path, top=None):
    """Return (spice_text, cells_used) for the module in netlist_path."""
    if not Path(netlist_path).is_file():
        raise ConversionError(f"netlist {netlist_path} not found")
    print(f"reading {netlist_path}", flush=True)
    module, ports, directions, widths, instances = Parser(tokenize(Path(netlist_path).read_text())).parse()
    if top is not None and module != top:
        raise ConversionError(f"module {module} found, {top} expected")
    for port in ports:
        if port in widths:
            raise ConversionError(f"port {port} is a bus; split it (Yosys splitnets -ports)")
        if port.upper() in TOP_SUPPLIES:
            raise ConversionError(f"port {port} clashes with a supply name")
    if not instances:
        raise ConversionError(f"module {module} has no cell")

    print(f"reading {library_path}", flush=True)
    library = read_cell_pins(library_path)

    # Name nodes, ports first so they keep their own names
    used = {name.upper() for name in TOP_SUPPLIES}
    nodes = {}
    for port in ports:
        nodes[port] = spice_name(port, used)
        if nodes[port] != port:
            raise ConversionError(f"port {port} is not a plain SPICE name")

    def node(net):
        if net not in nodes:
            nodes[net] = spice_name(net, used)
        return nodes[net]

    # Write the instances
    lines = []
    instance_names = set()
    cells_used = set()
    for cell, name, pins in instances:
        if cell not in library:
            raise ConversionError(f"cell {cell} (instance {name}) is not in {library_path}")
        cell_pins = library[cell]
        supplies = [i for i, pin in enumerate(cell_pins) if pin in SUPPLY_NETS]
        last_supply = max(supplies) if supplies else -1
        for pin in pins:
            if pin not in cell_pins:
                raise ConversionError(f"{name}: cell {cell} has no pin {pin}")
            if pin in SUPPLY_NETS:
                raise ConversionError(f"{name}: supply pin {pin} is connected in the netlist")

        connections = []
        for position, pin in enumerate(cell_pins):
            if pin in SUPPLY_NETS:
                connections.append(SUPPLY_NETS[pin])
            elif pins.get(pin) is not None:
                net = pins[pin]
                if net in widths:
                    raise ConversionError(f"{name}.{pin}: bus {net} on a one-bit pin")
                connections.append(node(net))
            elif position > last_supply:
                # Kit cells list their outputs after the supplies, so an open pin there is an unused output
                connections.append(node(f"unconnected_{name}_{pin}"))
            else:
                raise ConversionError(f"{name}: input {pin} of {cell} is not connected")

        instance = spice_name("x" + name, instance_names)
        lines.append(" ".join([instance] + connections + [cell]))
        cells_used.add(cell)

    header = [
        f"* {module} gate netlist",
        f"* Generated by {GENERATOR} from {netlist_path}. Do not edit.",
        "",
        f".subckt {module} {' '.join(ports + TOP_SUPPLIES)}",
    ]
    text = "\n".join(header + lines + [f".ends {module}", ""])
    print(f"converted {len(lines)} instances of {len(cells_used)} kit cells", flush=True)
    return text, sorted(cells_used)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a Yosys gate netlist to a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="structural Verilog from Yosys")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="file to write the list of kit cells to")
    parser.add_argument("--library", help="kit cell SPICE (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--top", help="module name that the netlist must hold")
    arguments = parser.parse_args(argv)

    library = arguments.library or default_cell_library()
    try:
        if library is None:
            raise ConversionError("no --library given and PDK_ROOT is not set")
        text, cells = convert(arguments.netlist, library, arguments.top)
    except ConversionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the netlist and the cell list
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    Path(arguments.cells).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.cells).write_text(
        f"# Kit cells of {arguments.output}, generated by {GENERATOR}\n" + "".join(cell + "\n" for cell in cells)
    )
    print(f"wrote {arguments.output} and {arguments.cells}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
