"""Sense amplifier devices in the extraction"""
from dataclasses import dataclass, field

from spice_netlist import NetlistError, parse_number, read_subcircuits  # noqa: F401

KIT_PREFIX = "sky130_fd_pr__"
WIDTH_TOLERANCE = 1e-6


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    def key(self):
        return (self.model, round(self.length, 6), self.gate, self.bulk,
                frozenset((self.drain, self.source)))


@dataclass
class Device:
    """A schematic device and the extracted fingers that draw it."""
    name: str
    block: str
    model: str
    width: float
    length: float
    fingers: list = field(default_factory=list)

    def finger_widths(self):
        return [finger.width for finger in self.fingers]


def transistor(words, rename=lambda net: net, prefix=""):
    """A kit transistor from an instance line, or None for any other element."""
    if words[0][0] != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not nodes[4].startswith(KIT_PREFIX):
        return None
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    for required in ("w", "l"):
        if required not in parameters:
            raise NetlistError(f"transistor {prefix}{words[0]} has no {required}")
    for name in ("nf", "mult", "m"):
        if name in parameters and parse_number(parameters[name]) != 1:
            raise NetlistError(f"transistor {prefix}{words[0]} has {name}={parameters[name]}; "
                               "draw each finger as its own instance")
    drain, gate, source, bulk = (rename(node) for node in nodes[:4])
    width, length = parse_number(parameters["w"]), parse_number(parameters["l"])
    if width <= 0 or length <= 0:
        raise NetlistError(f"transistor {prefix}{words[0]} has no area")
    return Transistor(prefix + words[0], nodes[4][len(KIT_PREFIX):], drain, gate, source, bulk, width, length)


def schematic_devices(subcircuits, cell="sense_amp"):
    """The transistors of each part of the cell, with nets named as the extraction names them.

    A port keeps the net of the cell's level, and an inner net of part x1 is x1_net.
    """
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    ports, elements = subcircuits[cell]
    devices = []
    for words in elements:
        if words[0][0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        part, pins = nodes[-1], nodes[:-1]
        if part.startswith(KIT_PREFIX):
            raise NetlistError(f"{cell} holds the transistor {words[0]} at its own level")
        if part not in subcircuits:
            raise NetlistError(f"the schematic has no subcircuit {part} for {words[0]}")
        part_ports, part_elements = subcircuits[part]
        if len(part_ports) != len(pins):
            raise NetlistError(f"instance {words[0]} has {len(pins)} pins, {part} has {len(part_ports)}")
        mapping = dict(zip(part_ports, pins))

        def rename(net, mapping=mapping, instance=words[0]):
            return mapping.get(net, f"{instance}_{net}")

        for element in part_elements:
            found = transistor(element, rename, f"{words[0]}.")
            if found is not None:
                devices.append((part, found))
    return devices


def map_devices(schematic, extracted_cells, cell="sense_amp"):
    """Each schematic transistor with the extracted fingers that match its model, length and nets.

    schematic and extracted_cells are subcircuits as read_subcircuits returns them.

    Extracted devices whose drain, gate and source share one net carry no signal (the layout's
    dummies) and are returned apart. Any other extracted device left over, a device with no
    finger, or fingers whose widths do not add up to the schematic's fail.
    """
    schematic = schematic_devices(schematic, cell)
    if cell not in extracted_cells:
        raise NetlistError(f"no subcircuit {cell} in the extracted netlist")
    extracted = [found for found in (transistor(words) for words in extracted_cells[cell][1]) if found]
    if not extracted:
        raise NetlistError(f"the extracted {cell} holds no kit transistor")

    by_key = {}
    for block, device in schematic:
        if device.key() in by_key:
            raise NetlistError(f"{device.name} and {by_key[device.key()].name} share model, length "
                               "and nets, so their fingers can't be told apart")
        by_key[device.key()] = Device(device.name, block, device.model, device.width, device.length)

    shorted = []
    for finger in extracted:
        if finger.drain == finger.gate == finger.source:
            shorted.append(finger)
            continue
        if finger.key() not in by_key:
            raise NetlistError(f"extracted {finger.name} ({finger.model}, d {finger.drain}, "
                               f"g {finger.gate}, s {finger.source}) matches no schematic device")
        by_key[finger.key()].fingers.append(finger)

    devices = list(by_key.values())
    for device in devices:
        if not device.fingers:
            raise NetlistError(f"{device.name} has no finger in the extraction")
        drawn = sum(device.finger_widths())
        if abs(drawn - device.width) > WIDTH_TOLERANCE * max(1.0, device.width):
            raise NetlistError(f"{device.name} is {device.width:g} um wide in the schematic and "
                               f"{drawn:g} um in the extraction")
    return devices, shorted
