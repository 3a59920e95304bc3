#!/usr/bin/env python3
"""Sense amplifier layout"""
import math
import sys
from dataclasses import dataclass

import gdstk

from common import (LANDING, LINE_PITCH, MCON, MET1, MET2, MET3, NSDM, NWELL, PSDM, SPACING, STRIPE,
                    VIA1, VIA1_SIZE, VIA2, VIA2_LANDING, VIA2_SIZE, Device, LayoutError, boxes, contacts,
                    generate, options, port, rectangle, tap_stripe, terminals, write)
from vppcap import FINGER_WIDTH, PLATE_LAYERS, SPINE_WIDTH, finger, vppcap

# sense amplifier
# Device sizes of spice/preamp.spice, strongarm.spice and srlatch.spice. Each role is drawn as
# one-finger devices of width / fingers: a side role has its fingers in each half (xinp on the
# left, xinn mirrored on the right), a split role shares them between the halves, and a centre
# role sits on the axis. The right half mirrors the left with p and n nets exchanged, so the
# StrongARM pair, split, lies as A B | A B. Every coordinate follows from these sizes.
SENSE_SIZES = {
    # role: (generator, width, length, fingers, placement)
    "keeper": ("pfet_01v8", 1.5, 0.15, 1, "side"),                # xkeepp, xkeepn
    "clamp": ("pfet_01v8", 0.42, 0.15, 1, "side"),                # xclampp, xclampn
    "isolation": ("pfet_01v8", 1.0, 0.15, 1, "side"),             # xisop, xison
    "isolate_inverter_p": ("pfet_01v8", 0.84, 0.15, 2, "split"),  # xisolatep
    "isolate_inverter_n": ("nfet_01v8", 0.42, 0.15, 1, "centre"), # xisolaten
    "az_inverter_p": ("pfet_01v8", 1.68, 0.15, 2, "split"),       # xazp
    "az_inverter_n": ("nfet_01v8", 0.84, 0.15, 2, "split"),       # xazn
    "switch_n": ("nfet_01v8_lvt", 2.0, 0.15, 1, "side"),          # xazpn, xaznn
    "switch_p": ("pfet_01v8", 1.0, 0.35, 1, "side"),              # xazpp, xaznp
    "dummy_n": ("nfet_01v8_lvt", 1.0, 0.15, 1, "side"),           # xdumpn, xdumnn
    "dummy_p": ("pfet_01v8", 0.5, 0.35, 1, "side"),               # xdumpp, xdumnp
    "pair": ("nfet_01v8_lvt", 1.8, 1.0, 1, "side"),               # xinp, xinn
    "equalizer": ("nfet_01v8_lvt", 2.0, 0.15, 1, "side"),         # xequalizep, xequalizen
    "guard": ("nfet_01v8_lvt", 2.0, 0.15, 1, "side"),             # xguardp, xguardn
    "load": ("pfet_01v8_lvt", 1.8, 1.5, 1, "side"),               # xloadp, xloadn
    "helper": ("pfet_01v8_lvt", 1.35, 1.5, 1, "side"),             # xhelpp, xhelpn
    "tail": ("nfet_01v8", 4.5, 0.15, 2, "split"),                 # xtail
    "latch_tail": ("nfet_01v8", 4.0, 0.15, 2, "split"),           # StrongARM xtail
    "latch_pair": ("nfet_01v8_lvt", 5.0, 0.25, 2, "split"),        # StrongARM xinp, xinn, interdigitated
    "latch_n": ("nfet_01v8", 2.0, 0.15, 1, "side"),               # xnp, xnn
    "latch_p": ("pfet_01v8", 1.0, 0.15, 1, "side"),               # xpp, xpn
    "reset": ("pfet_01v8", 0.84, 0.15, 1, "side"),                # xresetop, xreseton, xresetdp, xresetdn
    "nand_n": ("nfet_01v8", 0.84, 0.15, 1, "side"),               # set-reset latch
    "nand_p": ("pfet_01v8", 0.84, 0.15, 1, "side"),
}

# Floorplan, bottom to top. A channel lists its met2 tracks, bottom first, and a track carries a
# net and its mirror image; a spine entry takes the stubs of a net and its mirror straight to the
# capacitors' plate spine instead. A net listed twice in a channel gets linked tracks: stubs from
# below reach the lowest and stubs from above the highest. Around a pair of crossing tracks, the
# tracks on either side are mirror images of each other, so that both tracks of the pair see the
# same neighbours, and every stub or link that lands on one track of the pair runs on past the
# other, so that the two nets' met1 and met3 differ only in their vias. A row lists its groups of
# devices in the left half, outer group first, and the last group continues across the axis. Each
# entry is (role, left strap, gate, right strap, gate side) of a left-half device; straps leave on
# the side opposite the gate.
UP, DOWN = 1, -1
SENSE_FLOOR = [
    ("channel", "bottom", [("isolate_n",), ("ISOLATE",)]),
    ("row", "isolation", [
        [("clamp", "VDD", "capp", "capp", DOWN),
         ("keeper", "VDD", "isolate_n", "capp", DOWN),
         ("isolation", "capp", "ISOLATE", "SBL", DOWN),
         ("isolate_inverter_p", "VDD", "ISOLATE", "isolate_n", DOWN)],
        [("isolate_inverter_n", "VSS", "ISOLATE", "isolate_n", DOWN)]]),
    ("channel", "bitlines", [("isolate_n",), ("SBL", "SBLB")], ("A", "capp")),
    ("capacitors",),
    ("channel", "plates", [("outn", "outp")], ("B", "inp")),
    ("row", "switches", [
        [("dummy_p", "inp", "AZ", "inp", UP),
         ("switch_p", "inp", "az_n", "outn", UP)],
        [("switch_n", "outn", "AZ", "inp", UP),
         ("dummy_n", "inp", "az_n", "inp", UP),
         ("pair", "VSS", "VSS", "VSS", DOWN),
         ("pair", "outn", "inp", "tail", DOWN)]]),
    ("channel", "preamp", [("AZ",), ("az_n",), ("outn", "outp"), ("tail",), ("EQ",)]),
    ("row", "loads", [
        [("az_inverter_p", "VDD", "AZ", "az_n", UP),
         ("helper", "outn", "outp", "VDD", UP),
         ("load", "VDD", "outn", "outn", UP)],
        [("equalizer", "outp", "EQ", "equalize_p", DOWN),
         ("guard", "equalize_p", "az_n", "outn", DOWN),
         ("az_inverter_n", "az_n", "AZ", "VSS", UP),
         ("tail", "VSS", "PA_EN", "tail", UP)]]),
    ("channel", "latch_inputs", [("equalize_p", "equalize_n"), ("AZ",), ("PA_EN",), ("SAE",), ("outp",), ("outn",),
                                 ("SAE",), ("PA_EN",), ("AZ",), ("latchn",), ("latchp",), ("AZ",)]),
    ("row", "latch", [
        [("latch_n", "drainp", "latchp", "latchn", DOWN),
         ("latch_tail", "VSS", "SAE", "stail", DOWN),
         ("latch_pair", "VSS", "VSS", "VSS", DOWN),
         ("latch_pair", "drainp", "outp", "stail", DOWN),
         ("latch_pair", "stail", "outn", "drainn", DOWN)]]),
    ("channel", "latch_nodes", [("stail",), ("latchn", "latchp"), ("drainp",), ("drainn",), ("latchn", "latchp"),
                                ("stail",)]),
    ("row", "latch_loads", [
        [("reset", "VDD", "SAE", "drainp", UP),
         ("reset", "latchn", "SAE", "VDD", UP),
         ("latch_p", "VDD", "latchp", "latchn", UP)]]),
    ("channel", "latch_outputs", [("SAE",), ("latchp",), ("latchn",), ("SAE",), ("nq", "nb"), ("DOUT", "DOUT_N")]),
    ("row", "nand_n", [
        [("nand_n", "VSS", "latchn", "nq", UP),
         ("nand_n", "nq", "DOUT_N", "DOUT", UP)]]),
    ("channel", "nand_inputs", [("latchn", "latchp"), ("DOUT_N",), ("DOUT",)]),
    ("row", "nand_p", [
        [("nand_p", "VDD", "latchn", "DOUT", DOWN),
         ("nand_p", "DOUT", "DOUT_N", "VDD", DOWN)]]),
    ("channel", "outputs", [("DOUT", "DOUT_N")]),
]

# met3 links between the tracks of one net: lowest and highest channel, and the place, which is
# the axis, the gap between a row's groups, or a pad (row, entry, side) of a left-half device. A
# link off the axis is mirrored with its net's mirror image.
SENSE_LINKS = [
    ("isolate_n", "bottom", "bitlines", ("isolation", 3, "right")),
    ("outn", "plates", "latch_inputs", ("switches", "gap")),
    ("AZ", "preamp", "latch_inputs", None),
    ("PA_EN", "latch_inputs", "latch_inputs", ("loads", 6, "gate")),
    ("SAE", "latch_inputs", "latch_outputs", ("latch", 1, "gate")),
    ("stail", "latch_nodes", "latch_nodes", None),
    ("latchn", "latch_inputs", "nand_inputs", ("latch_loads", 2, "right")),
    ("DOUT", "latch_outputs", "outputs", ("nand_p", 0, "right")),
]

# ports on tracks; the mirror image of each is labelled too
SENSE_PORTS = {"ISOLATE": "bottom", "SBL": "bitlines", "AZ": "latch_inputs", "PA_EN": "latch_inputs",
               "SAE": "latch_inputs", "EQ": "preamp", "DOUT": "outputs"}
MIRROR = {"inp": "inn", "capp": "capn", "outp": "outn", "SBL": "SBLB", "drainp": "drainn",
          "latchp": "latchn", "DOUT": "DOUT_N", "nq": "nb", "equalize_p": "equalize_n"}
MIRROR.update({value: key for key, value in MIRROR.items()})

RING_GAP = 0.3         # tap rings of neighbours, over difftap.3's 0.27; their implants are bridged
GROUP_GAP = 1.0        # NMOS implant to the n-well of a PMOS group, as in the mux
TRACK_MARGIN = 0.4     # device outline to the nearest track centre
RING_TO_CAP = 0.3      # substrate tap ring to a capacitor's spine
SHIELD_SPACE = 2.0     # capacitor's outer finger to its VSS shield, which adds 0.6 fF to each plate
STRAP_OFFSET = 0.35    # VDD straps above a row's centre line, VSS straps below
RAIL_WIDTH = 0.4
RAIL_CLEARANCE = 0.6   # drawn cell to the VDD rail; the VSS rail is outside it
JUMPER_WIDTH = 0.33    # via2 with 0.065 of met3 (m3.4)


def sense_devices():
    """One generated device for each role, with its gate pad on top."""
    devices = []
    for role, (generator, width, length, fingers, _) in SENSE_SIZES.items():
        if width / fingers < 0.42 - 1e-9:
            raise LayoutError(f"{role}: fingers of {width / fingers:.3f} um are under the 0.42 um minimum")
        devices.append(Device(role, f"sky130_fd_pr__{generator}",
                              f"w {width / fingers:g} l {length:g} nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100"))
    return devices


def per_half(role):
    _, _, _, fingers, placement = SENSE_SIZES[role]
    if placement == "split" and fingers % 2:
        raise LayoutError(f"{role} is split between the halves, so it needs an even number of fingers")
    return fingers // 2 if placement == "split" else fingers


def rail(role):
    return "VSS" if SENSE_SIZES[role][0].startswith("nfet") else "VDD"


def moved(box, x, y, flip, mirror):
    """A box of a device placed at (x, y), turned over when its gate points down, mirrored in x."""
    (x0, y0), (x1, y1) = box
    if flip:
        y0, y1 = -y1, -y0
    if mirror:
        x0, x1 = -x1, -x0
    return (x + x0, y + y0, x + x1, y + y1)


def centre(box):
    return (box[0] + box[2]) / 2


@dataclass
class Placed:
    role: str
    nets: tuple        # left strap, gate, right strap, as drawn
    direction: int     # UP when the gate pad is on top
    x: float
    y: float
    group: int         # 0 at the axis, counting outward
    pads: dict


class Router:
    """Routing shapes with their nets, so that shapes of different nets can be checked apart."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def add(self, layer, net, x0, y0, x1, y1):
        rectangle(self.cell, layer, x0, y0, x1, y1)
        self.shapes.append((layer, net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def via1(self, net, x, y):
        half = LANDING / 2
        self.add(MET1, net, x - half, y - half, x + half, y + half)
        rectangle(self.cell, VIA1, x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)
        self.add(MET2, net, x - half, y - half, x + half, y + half)

    def via2(self, net, x, y):
        self.add(MET2, net, x - VIA2_LANDING / 2, y - LANDING / 2, x + VIA2_LANDING / 2, y + LANDING / 2)
        rectangle(self.cell, VIA2, x - VIA2_SIZE / 2, y - VIA2_SIZE / 2, x + VIA2_SIZE / 2, y + VIA2_SIZE / 2)
        half = JUMPER_WIDTH / 2
        self.add(MET3, net, x - half, y - half, x + half, y + half)

    def check(self):
        """Fail on shapes of different nets that touch or sit closer than their layer's spacing."""
        for index, (layer, net, (ax0, ay0, ax1, ay1)) in enumerate(self.shapes):
            for other_layer, other, (bx0, by0, bx1, by1) in self.shapes[index + 1:]:
                if other_layer != layer or other == net:
                    continue
                gap = SPACING[layer] - 1e-6
                if ax0 - gap < bx1 and bx0 - gap < ax1 and ay0 - gap < by1 and by0 - gap < ay1:
                    raise LayoutError(f"{net} and {other} come within {SPACING[layer]} um in layer "
                                      f"{layer} near ({ax0:.3f}, {ay0:.3f})")


def storage(cell, router, capacitor, bottom):
    """Both capacitors side by side in one orientation, between VSS shields, over a substrate tap ring.

    Returns the capacitors' bottom and top, the shields' outer centre line, the spines' centre
    lines and the block's top.
    """
    (x0, y0), (x1, y1) = capacitor.bounding_box()
    width = x1 - x0
    ring_bottom = bottom + 0.125
    cap_bottom = ring_bottom + STRIPE + RING_TO_CAP
    cap_top = cap_bottom + y1 - y0
    ring_top = cap_top + RING_TO_CAP
    inner = SHIELD_SPACE + FINGER_WIDTH / 2
    outer = inner + width + SHIELD_SPACE + FINGER_WIDTH / 2
    for x in (-inner - width, inner):
        cell.add(gdstk.Reference(capacitor, (x - x0, cap_bottom - y0)))

    # shields, each a finger on a tap stripe with mcons under it
    for x in (-outer, 0.0, outer):
        finger(cell, x - FINGER_WIDTH / 2, cap_bottom, x + FINGER_WIDTH / 2, cap_top)
        for layer in PLATE_LAYERS:
            router.shapes.append((layer, "VSS", (x - FINGER_WIDTH / 2, cap_bottom, x + FINGER_WIDTH / 2, cap_top)))
        tap_stripe(cell, x - STRIPE / 2, ring_bottom, x + STRIPE / 2, ring_top + STRIPE)
        contacts(cell, MCON, 0.36, x - STRIPE / 2, cap_bottom, x + STRIPE / 2, cap_top)
    for y in (ring_bottom, ring_top):
        tap_stripe(cell, -outer - STRIPE / 2, y, outer + STRIPE / 2, y + STRIPE)
    spines = {label.text: cap_bottom + label.origin[1] - y0 for label in capacitor.labels}
    return {"bottom": cap_bottom, "top": cap_top, "outer": outer, "spines": spines,
            "end": ring_top + STRIPE + 0.125}


def crossing(spec, net):
    """The tracks of a net's mirror image where the two cross in a channel."""
    partner = MIRROR.get(net, net)
    if partner == net or net in spec["shared"] or net not in spec["tracks"] or partner not in spec["tracks"]:
        return []
    return spec["tracks"][partner]


def chains(devices):
    """A row's devices in runs of neighbouring guard rings: the group at the axis, then each outer group's halves."""
    runs = []
    for group in sorted({device.group for device in devices}):
        members = [device for device in devices if device.group == group]
        runs += [members] if group == 0 else [[d for d in members if d.x < 0], [d for d in members if d.x > 0]]
    return runs


class SenseAmp:
    """The preamplifier, both storage capacitors, the StrongARM and the set-reset latch in one cell."""

    def __init__(self, cells, capacitor):
        self.cells = cells
        self.capacitor = capacitor
        self.terms = {role: terminals(cells[role]) for role in SENSE_SIZES}
        self.halves = {role: cells[role].bounding_box()[1] for role in SENSE_SIZES}
        self.cell = gdstk.Cell("sense_amp")
        self.router = Router(self.cell)
        self.order = [item[1] for item in SENSE_FLOOR if item[0] == "channel"]

    def draw(self):
        self.stack()
        self.place()
        self.wells()
        self.route(self.stubs(), self.links())
        self.supplies()
        for net, channel in SENSE_PORTS.items():
            for name in {net, MIRROR.get(net, net)}:
                port(self.cell, MET2, name, *self.tracks[name, channel])
        self.router.check()
        return self.cell

    def stack(self):
        """Channel tracks, row centre lines and the capacitor block, from the bottom up."""
        y = 0.0
        self.channels, self.rows, self.neighbours = {}, {}, {}
        below, row = None, None
        for item in SENSE_FLOOR:
            if item[0] == "channel":
                name, tracks = item[1], item[2]
                copies = {}
                for index, nets in enumerate(tracks):
                    for net in nets:
                        copies.setdefault(net, []).append(y + TRACK_MARGIN + index * LINE_PITCH)
                shared = {net for nets in tracks if len(nets) > 1 for net in nets}
                self.channels[name] = {"tracks": copies, "shared": shared, "spine": item[3] if len(item) > 3 else None}
                if row:
                    self.neighbours[row] = (below, name)
                y += 2 * TRACK_MARGIN + (len(tracks) - 1) * LINE_PITCH
                below, row = name, None
            elif item[0] == "row":
                half = max(self.halves[entry[0]][1] for group in item[2] for entry in group)
                self.rows[item[1]] = y + half
                y += 2 * half
                row = item[1]
            else:
                self.block = storage(self.cell, self.router, self.capacitor, y)
                y = self.block["end"]
                below, row = None, None
        self.height = y

    def place(self):
        """Each row's devices outward from the axis, then their mirror images with p and n nets exchanged."""
        self.placed = {}
        for _, name, groups in (item for item in SENSE_FLOOR if item[0] == "row"):
            left, edge, previous = [], 0.0, None
            for group, entries in enumerate(reversed(groups)):
                expanded = []
                for entry in entries:
                    dummy = entry[1] == entry[2] == entry[3] == rail(entry[0])
                    expanded += [entry] * (1 if dummy else per_half(entry[0]))
                for index, entry in enumerate(reversed(expanded)):
                    role, width = entry[0], self.terms[entry[0]].ring_width
                    if SENSE_SIZES[role][4] == "centre":
                        x = 0.0
                    elif index == 0 and group == 0:
                        x = -(RING_GAP + width) / 2
                    elif index == 0:
                        x = edge - GROUP_GAP - self.halves[role][0]
                    else:
                        x -= self.terms[previous].ring_width / 2 + RING_GAP + width / 2
                    left.append((entry, x, group))
                    edge, previous = min(edge, x - self.halves[role][0]), role
            instances = []
            for (role, *nets, direction), x, group in left:
                instances.append((role, tuple(nets), direction, x, False, group))
                if x:
                    mirrored = tuple(MIRROR.get(net, net) for net in reversed(nets))
                    instances.append((role, mirrored, direction, -x, True, group))
            self.placed[name] = [self.put(*instance, self.rows[name]) for instance in sorted(instances, key=lambda i: i[3])]

    def put(self, role, nets, direction, x, mirror, group, y):
        flip = direction == DOWN
        term = self.terms[role]
        pads = {part: moved(getattr(term, part), x, y, flip, mirror)
                for part in ("gate", "left", "right", "ring_left", "ring_right")}
        if mirror:
            pads["left"], pads["right"] = pads["right"], pads["left"]
            pads["ring_left"], pads["ring_right"] = pads["ring_right"], pads["ring_left"]
        found = boxes(self.cells[role], PSDM if rail(role) == "VSS" else NSDM)
        implant = ((min(b[0][0] for b in found), min(b[0][1] for b in found)),
                   (max(b[1][0] for b in found), max(b[1][1] for b in found)))
        pads["implant"] = moved(implant, x, y, False, False)
        pads["outline"] = moved(self.cells[role].bounding_box(), x, y, False, False)
        self.cell.add(gdstk.Reference(self.cells[role], (x, y), rotation=math.pi if mirror else 0.0,
                                      x_reflection=mirror != flip))
        return Placed(role, nets, direction, x, y, group, pads)

    def wells(self):
        """Neighbouring guard rings share their implant, n-well and met1."""
        for name, devices in self.placed.items():
            for run in chains(devices):
                kinds = {rail(device.role) for device in run}
                if len(kinds) != 1:
                    raise LayoutError(f"row {name} mixes NMOS and PMOS in one group")
                net = kinds.pop()
                for first, second in zip(run, run[1:]):
                    a, b = first.pads["implant"], second.pads["implant"]
                    rectangle(self.cell, PSDM if net == "VSS" else NSDM,
                              a[2] - 0.01, max(a[1], b[1]), b[0] + 0.01, min(a[3], b[3]))
                    a, b = first.pads["ring_right"], second.pads["ring_left"]
                    self.router.add(MET1, net, a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
                if net == "VDD":
                    outline = [device.pads["outline"] for device in run]
                    rectangle(self.cell, NWELL, min(o[0] for o in outline), min(o[1] for o in outline),
                              max(o[2] for o in outline), max(o[3] for o in outline))

    def stubs(self):
        """Tie rail straps, diodes and dummies to their pads; list every other pad as a stub into its channel."""
        stubs = []
        for name, devices in self.placed.items():
            below, above = self.neighbours[name]
            for device in devices:
                pads, supply = device.pads, rail(device.role)
                left, gate, right = device.nets
                if left == gate == right == supply:
                    y0 = min(pads["left"][1], pads["gate"][1])
                    y1 = max(pads["left"][3], pads["gate"][3])
                    self.router.add(MET1, supply, pads["ring_left"][0], y0, pads["ring_right"][2], y1)
                    continue
                for side, net in (("left", left), ("right", right)):
                    strap, ring = pads[side], pads["ring_" + side]
                    if net == supply:
                        self.router.add(MET1, supply, min(strap[0], ring[0]), strap[1], max(strap[2], ring[2]), strap[3])
                        continue
                    channel = above if device.direction == DOWN else below
                    stubs.append((channel, net, centre(strap), strap[2] - strap[0], strap, -device.direction))
                    if net == gate:
                        pad = pads["gate"]
                        self.router.add(MET1, net, min(pad[0], strap[0]), pad[1], max(pad[2], strap[2]), pad[3])
                        self.router.add(MET1, net, strap[0], min(strap[1], pad[1]), strap[2], max(strap[3], pad[3]))
                if gate not in (left, right):
                    pad = pads["gate"]
                    channel = above if device.direction == UP else below
                    stubs.append((channel, gate, centre(pad), min(pad[2] - pad[0], LANDING), pad, device.direction))
        return stubs

    def links(self):
        """The x of each met3 link, and of its mirror image."""
        links = []
        for net, lowest, highest, where in SENSE_LINKS:
            if where is None:
                links.append((net, lowest, highest, 0.0))
                continue
            row, *rest = where
            left = [device for device in self.placed[row] if device.x < 0]
            if rest == ["gap"]:
                inner = min(d.pads["outline"][0] for d in left if d.group == 0)
                outer = max(d.pads["outline"][2] for d in left if d.group == 1)
                x = (inner + outer) / 2
            else:
                number, side = rest
                entries = [entry for item in SENSE_FLOOR if item[1:2] == (row,) for group in item[2] for entry in group]
                role, *nets, _ = entries[number]
                device = next(d for d in reversed(left) if d.role == role and d.nets == tuple(nets))
                x = centre(device.pads[side])
            links += [(net, lowest, highest, x), (MIRROR.get(net, net), lowest, highest, -x)]
        return links

    def route(self, stubs, links):
        """Tracks, spine bars, stubs, vias and links."""
        self.tracks = {}
        for channel in self.order:
            spec = self.channels[channel]
            spine = spec["spine"]
            spine_nets = {spine[1], MIRROR[spine[1]]} if spine else set()
            found = {}
            for where, net, x, width, pad, direction in stubs:
                if where == channel:
                    found.setdefault(net, []).append((x, width, pad, direction))
            for net, lowest, highest, x in links:
                span = self.order[self.order.index(lowest):self.order.index(highest) + 1]
                if channel in span and (net in spec["tracks"] or channel in (lowest, highest)):
                    found.setdefault(net, []).append((x, None, None, None))
            missing = set(found) - spine_nets - set(spec["tracks"])
            if missing:
                raise LayoutError(f"channel {channel} has no track for {', '.join(sorted(missing))}")

            # draw a crossing pair as exact mirror images, and a doubled track as wide as the channel
            extent = {net: (min(p[0] for p in points), max(p[0] for p in points)) for net, points in found.items()}
            for net, (x0, x1) in list(extent.items()):
                partner = MIRROR.get(net, net)
                if partner != net and partner in extent and net not in spec["shared"]:
                    extent[net] = (min(x0, -extent[partner][1]), max(x1, -extent[partner][0]))
            widest = max((max(-x0, x1) for net, (x0, x1) in extent.items() if net not in spine_nets), default=0)
            for net in extent:
                if len(spec["tracks"].get(net, [])) > 1 and net not in spec["shared"]:
                    extent[net] = (-widest, widest)

            for net, points in found.items():
                if net in spine_nets:
                    self.spine(net, self.block["spines"][spine[0]], points)
                    continue
                copies = spec["tracks"][net]
                x0, x1 = extent[net]
                for y in copies:
                    box = (x0 - VIA2_LANDING / 2, y - LANDING / 2, x1 + VIA2_LANDING / 2, y + LANDING / 2)
                    self.router.add(MET2, net, *box)
                    self.tracks.setdefault((net, channel), box)
                for x, width, pad, direction in points:
                    if width is None:
                        for y in copies:
                            self.router.via2(net, x, y)
                        continue
                    y = copies[0] if direction == UP else copies[-1]
                    self.router.via1(net, x, y)
                    # run past the other track of a crossing pair
                    end = y
                    other = crossing(spec, net)
                    if other:
                        far = max(y, other[0]) if direction == UP else min(y, other[-1])
                        end = far + direction * LANDING / 2
                    self.router.add(MET1, net, x - width / 2, pad[1] if direction == UP else pad[3], x + width / 2, end)

        for net, lowest, highest, x in links:
            ys = []
            for channel in self.order[self.order.index(lowest):self.order.index(highest) + 1]:
                spec = self.channels[channel]
                ys += spec["tracks"].get(net, []) + crossing(spec, net)
            half = JUMPER_WIDTH / 2
            self.router.add(MET3, net, x - half, min(ys) - half, x + half, max(ys) + half)

    def spine(self, net, y, points):
        """Stubs straight onto a capacitor spine, with a met1 bar along it."""
        half = SPINE_WIDTH / 2
        self.router.add(MET1, net, min(x - w / 2 for x, w, _, _ in points), y - half,
                        max(x + w / 2 for x, w, _, _ in points), y + half)
        for x, width, pad, direction in points:
            start, end = (pad[1], y + half) if direction == UP else (pad[3], y - half)
            self.router.add(MET1, net, x - width / 2, start, x + width / 2, end)

    def supplies(self):
        """Rails outside everything, VDD inside VSS, with a strap from each run's outer guard ring."""
        (x_min, _), (x_max, _) = self.cell.bounding_box()
        x_vdd = max(-x_min, x_max) + RAIL_CLEARANCE + RAIL_WIDTH / 2
        rails = {"VDD": x_vdd, "VSS": x_vdd + RAIL_WIDTH + SPACING[MET3]}
        for net, x in rails.items():
            for sign in (-1, 1):
                self.router.add(MET3, net, sign * x - RAIL_WIDTH / 2, 0, sign * x + RAIL_WIDTH / 2, self.height)
        port(self.cell, MET3, "VSS", -rails["VSS"] - RAIL_WIDTH / 2, 0, -rails["VSS"] + RAIL_WIDTH / 2, self.height)
        port(self.cell, MET3, "VDD", rails["VDD"] - RAIL_WIDTH / 2, 0, rails["VDD"] + RAIL_WIDTH / 2, self.height)

        def strap(net, x, y, sign):
            end = sign * rails[net]
            self.router.add(MET2, net, x, y - LANDING / 2, end + sign * VIA2_LANDING / 2, y + LANDING / 2)
            self.router.via2(net, end, y)

        for devices in self.placed.values():
            for run in chains(devices):
                ends = [(run[0], "ring_left", -1)] if run[0].x <= 0 else []
                ends += [(run[-1], "ring_right", 1)] if run[-1].x >= 0 else []
                for device, side, sign in ends:
                    ring, net = device.pads[side], rail(device.role)
                    y = device.y + (STRAP_OFFSET if net == "VDD" else -STRAP_OFFSET)
                    # widen the ring's met1 so that the via's landing leaves no notch beside a tie
                    widening = (LANDING - (ring[2] - ring[0])) / 2
                    self.router.add(MET1, net, ring[0] - widening, ring[1], ring[2] + widening, ring[3])
                    self.router.via1(net, centre(ring), y)
                    strap(net, centre(ring), y, sign)
        for sign in (-1, 1):
            strap("VSS", sign * self.block["outer"], (self.block["bottom"] + self.block["top"]) / 2, sign)


def sense_amp(cells, capacitor):
    return SenseAmp(cells, capacitor).draw()



def main(argv=None):
    parsed = options(__doc__, argv, [
        ("--fingers", int, 32, "VPP capacitor fingers, both plates"),
        ("--length", float, 12.5, "VPP capacitor facing length (um)"),
    ])
    devices = generate(sense_devices(), parsed.output / "devices" / "sense_amp")
    write([sense_amp(devices, vppcap(parsed.fingers, parsed.length))], parsed.output / "sense_amp.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
