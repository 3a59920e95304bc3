"""SPICE netlist reader"""
import math
import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# A unit may follow the scale, as in 20fF; any other trailing letter is refused, because SPICE
# would read 4x as 4 and so hide a typing error.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f|h|v|a|s|hz|ohms?)?$")
DEPTH = 20
GROUND = ("0", "gnd")


class NetlistError(Exception):
    pass


def parse_number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"unparsed number {text!r}")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"number {text!r} is not finite")
    return value


def parse_capacitance(text):
    """A capacitor value in farads."""
    try:
        value = parse_number(text)
    except NetlistError as error:
        raise NetlistError(f"unparsed capacitor value {text!r}") from error
    if value < 0:
        raise NetlistError(f"capacitor value {text!r} is not a capacitance")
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
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """The element lines outside any subcircuit, and each subcircuit's ports and element lines
    by name, all as lower-case words. Control blocks and what follows .end are left out, and
    includes are not followed."""
    top = []
    subcircuits = {}
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.lower().split()
        keyword = words[0]

        # skip control blocks
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue

        # open and close subcircuits
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            if words[1] in subcircuits:
                raise NetlistError(f"subcircuit {words[1]} is defined twice")
            current = words[1]
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without a .subckt")
            if len(words) > 1 and words[1] != current:
                raise NetlistError(f".ends {words[1]} closes subcircuit {current}")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue
        elif current is not None:
            subcircuits[current][1].append(words)
        else:
            top.append(words)

    if in_control:
        raise NetlistError(".control without .endc")
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return top, subcircuits


def read_subcircuits(text):
    """Each subcircuit's ports and element lines, as lower-case words, by name."""
    return read_netlist(text)[1]


def subcircuit_of(words):
    """The subcircuit that an instance line places."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return names[-1]


def element_nodes(words):
    """The nodes of one element line."""
    kind = words[0][0]
    if kind == "x":
        subcircuit_of(words)
        return [word for word in words[1:] if "=" not in word][:-1]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
             "j": 3, "z": 3, "m": 4, "e": 4, "g": 4, "s": 4, "t": 4, "o": 4}.get(kind)
    if count is None:
        raise NetlistError(f"can't tell the nodes of element {words[0]}")
    if len(words) < count + 1:
        raise NetlistError(f"element {words[0]} has fewer than {count} nodes")
    return words[1:count + 1]


def capacitor(words):
    """One capacitor line as (net, net, farads)."""
    if len(words) < 4:
        raise NetlistError(f"capacitor line without a value: {' '.join(words)}")
    if len(words) > 4:
        raise NetlistError(f"capacitor line with more than a value: {' '.join(words)}")
    return words[1], words[2], parse_capacitance(words[3])


def capacitors(elements):
    """Every capacitor of a list of element lines."""
    return [capacitor(words) for words in elements if words[0][0] == "c"]


def renamed(words, net):
    """An element line with each node passed through net."""
    count = len(element_nodes(words))
    if words[0][0] == "x":
        positions = [index for index, word in enumerate(words) if index and "=" not in word][:count]
    else:
        positions = range(1, 1 + count)
    result = list(words)
    for index in positions:
        result[index] = net(words[index])
    return result


def flatten(elements, subcircuits, nets=None, prefix="", depth=0):
    """The leaf elements under a list of element lines, with every subcircuit instance expanded.

    A net n inside instance x1 becomes x1/n, a net tied to a port takes the net of the level
    above, and ground is 0. An instance of a subcircuit that the netlist does not define (a kit
    device) is a leaf.
    """
    if depth > DEPTH:
        raise NetlistError(f"subcircuits nest deeper than {DEPTH} at {prefix}")
    nets = nets or {}

    def net(node):
        if node in GROUND:
            return "0"
        return nets.get(node, prefix + node)

    leaves = []
    for words in elements:
        child = subcircuit_of(words) if words[0][0] == "x" else None
        if child not in subcircuits:
            leaves.append(renamed(words, net))
            continue
        pins = element_nodes(words)
        child_ports, child_elements = subcircuits[child]
        if len(pins) != len(child_ports):
            raise NetlistError(f"instance {prefix}{words[0]} has {len(pins)} pins, "
                               f"{child} has {len(child_ports)}")
        mapping = {port: net(pin) for port, pin in zip(child_ports, pins)}
        leaves += flatten(child_elements, subcircuits, mapping, f"{prefix}{words[0]}/", depth + 1)
    return leaves


def flat_cell(subcircuits, cell):
    """The leaf elements of one subcircuit, its ports keeping their names."""
    cell = cell.lower()
    if cell not in subcircuits:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, elements = subcircuits[cell]
    return flatten(elements, subcircuits, {port: port for port in ports})


def flat_capacitors(subcircuits, cell):
    """Every capacitor of the cell and of the subcircuits that it places, as (net, net, farads)."""
    return capacitors(flat_cell(subcircuits, cell))


def couplings(found):
    """Capacitors summed by their pair of nets, the pair in sorted order."""
    pairs = {}
    for first, second, value in found:
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def between(pairs, first, second):
    """The capacitance between two nets, in either order; a pair without a capacitor fails."""
    key = tuple(sorted((first.lower(), second.lower())))
    if first.lower() == second.lower() or key not in pairs:
        raise NetlistError(f"no capacitor between {first} and {second}")
    return pairs[key]
