"""Offset-storage capacitance of the sense amplifier"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

# plate A and plate B of each VPP capacitor in spice/sense_amp.spice
PLATES = (("capp", "inp"), ("capn", "inn"))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
DEPTH = 20


class CapacitanceError(Exception):
    pass


def parse_value(text):
    """A SPICE number with its scale suffix, in farads; anything else is an error."""
    match = NUMBER.match(text.lower())
    if not match:
        raise CapacitanceError(f"unparsed capacitor value {text!r}")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise CapacitanceError(f"capacitor value {text!r} is not a capacitance")
    return value


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapacitanceError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Each subcircuit's ports and element lines, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise CapacitanceError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise CapacitanceError("a .subckt line has no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise CapacitanceError(".ends without a .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current][1].append(words)
    if current is not None:
        raise CapacitanceError(f"subcircuit {current} has no .ends")
    return subcircuits


def flat_capacitors(subcircuits, cell):
    """Every capacitor of the cell as (net, net, farads), with nets named in the cell.

    Instances of subcircuits that the netlist does not define (kit devices) hold no capacitor
    here and are passed over.
    """
    if cell not in subcircuits:
        raise CapacitanceError(f"the netlist has no subcircuit {cell}")
    capacitors = []

    def expand(name, nets, prefix, depth):
        if depth > DEPTH:
            raise CapacitanceError(f"subcircuits nest deeper than {DEPTH} at {prefix}")
        ports, elements = subcircuits[name]

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return nets.get(node, prefix + node)

        for words in elements:
            kind = words[0][0]
            if kind == "c":
                if len(words) < 4:
                    raise CapacitanceError(f"capacitor line without a value: {' '.join(words)}")
                capacitors.append((net(words[1]), net(words[2]), parse_value(words[3])))
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                child, pins = nodes[-1], nodes[:-1]
                if child not in subcircuits:
                    continue
                child_ports = subcircuits[child][0]
                if len(pins) != len(child_ports):
                    raise CapacitanceError(f"instance {prefix}{words[0]} has {len(pins)} pins, "
                                           f"{child} has {len(child_ports)}")
                mapping = {port: net(pin) for port, pin in zip(child_ports, pins)}
                expand(child, mapping, f"{prefix}{words[0]}/", depth + 1)

    ports = subcircuits[cell][0]
    expand(cell, {port: port for port in ports}, "", 0)
    return capacitors


def plate_capacitance(capacitors, first, second):
    """The sum of every capacitor between two nets, in either order, in farads."""
    pair = {first.lower(), second.lower()}
    values = [value for one, other, value in capacitors if {one, other} == pair and one != other]
    if not values:
        raise CapacitanceError(f"no capacitor between {first} and {second}")
    return sum(values)


def storage_capacitance(text, cell="sense_amp", plates=PLATES):
    """Each plate pair's capacitance in fF, and the smaller of them."""
    capacitors = flat_capacitors(read_subcircuits(text), cell.lower())
    figures = {f"{first}_{second}": plate_capacitance(capacitors, first, second) * 1e15
               for first, second in plates}
    return figures, min(figures.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist to read (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="sense_amp")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    path = Path(arguments.netlist)
    print(f"reading {path}", flush=True)
    try:
        text = path.read_text()
        figures, smaller = storage_capacitance(text, arguments.cell)
    except (OSError, UnicodeDecodeError) as error:
        print(f"error: can't read {path}: {error}", file=sys.stderr)
        return 1
    except CapacitanceError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ff = {value:.4g}")
    print(f"smaller_ff = {smaller:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
