#!/usr/bin/env python3
"""Bamvel layout"""
import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# sky130 GDS layers
TAP = (65, 44)
DIFF = (65, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# via1 and its landings
VIA1_SIZE = 0.15       # via.1a
LANDING = 0.32         # via1 with 0.085 of met1 (via.5a) and met2 (m2.5) on every side
LINE_PITCH = 0.5       # met2 lines of 0.32 with 0.18 between them (m2.2 asks 0.14)


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    generator: str
    parameters: str


def progress(message):
    print(f"layout: {message}", flush=True)


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def port(cell, layer, name, x0, y0, x1, y1):
    """A labelled pin shape on metal of the top cell."""
    rectangle(cell, layer, x0, y0, x1, y1)
    rectangle(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via1_landing(cell, x, y):
    half = LANDING / 2
    rectangle(cell, MET1, x - half, y - half, x + half, y + half)
    rectangle(cell, VIA1, x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)
    rectangle(cell, MET2, x - half, y - half, x + half, y + half)


# devices from Magic's generators
def generate(devices, folder):
    """Run one batch Magic session that writes each device to its own GDS, and read them back."""
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for device in devices:
        script += [
            f"load wrap_{device.name}",
            "box values 0 0 0 0",
            f"magic::gencell sky130::{device.generator} x{device.name} {device.parameters}",
            "select top cell",
            f"gds write {device.name}.gds",
        ]
    script.append("quit -noprompt")
    (folder / "generate.tcl").write_text("\n".join(script) + "\n")
    rc_file = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    progress(f"generating {len(devices)} devices in Magic")
    with open(folder / "generate.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), "generate.tcl"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise LayoutError(f"Magic failed, see {folder / 'generate.log'}")

    cells = {}
    for device in devices:
        path = folder / f"{device.name}.gds"
        if not path.exists():
            raise LayoutError(f"Magic wrote no {path}, see {folder / 'generate.log'}")
        wrapper = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == f"wrap_{device.name}"]
        if len(wrapper) != 1 or len(wrapper[0].references) != 1:
            raise LayoutError(f"{path} does not hold one device in wrap_{device.name}")
        cells[device.name] = wrapper[0].references[0].cell
    return cells


def boxes(cell, layer):
    found = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in found]


@dataclass
class Terminals:
    """Pads of one generated device, in the device's own coordinates."""
    gate: tuple
    left: tuple
    right: tuple
    ring_left: tuple
    ring_right: tuple
    ring_width: float
    ring_stripe: float
    top: float
    bottom: float


def terminals(cell):
    """Read the gate pad, the two diffusion straps and the guard ring sides of a one-finger device."""
    diffusion = boxes(cell, DIFF)
    taps = boxes(cell, TAP)
    metal = boxes(cell, MET1)
    if len(diffusion) != 1 or not taps:
        raise LayoutError(f"{cell.name} is not a one-finger device with a guard ring")
    (dx0, dy0), (dx1, dy1) = diffusion[0]
    inside = [box for box in metal if box[0][0] > dx0 - 0.1 and box[1][0] < dx1 + 0.1]
    gates = [box for box in inside if box[0][1] > dy1 or box[1][1] < dy0]
    straps = sorted((box for box in inside if box not in gates), key=lambda box: box[0][0])
    sides = sorted((box for box in metal if box[1][0] < dx0 - 0.1 or box[0][0] > dx1 + 0.1),
                   key=lambda box: box[0][0])
    if len(gates) != 1 or len(straps) != 2 or len(sides) != 2:
        raise LayoutError(f"{cell.name}: found {len(gates)} gate pads, {len(straps)} straps and "
                          f"{len(sides)} guard ring sides in met1, expected 1, 2 and 2")
    ring_x0 = min(box[0][0] for box in taps)
    ring_x1 = max(box[1][0] for box in taps)
    stripe = min(box[1][0] - box[0][0] for box in taps)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return Terminals(gates[0], straps[0], straps[1], sides[0], sides[1],
                     ring_x1 - ring_x0, stripe, by1, by0)


# column mux
MUX_DEVICES = [
    Device("mux_n", "sky130_fd_pr__nfet_01v8",
           "w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100"),
    Device("mux_p", "sky130_fd_pr__pfet_01v8",
           "w 2 l 0.15 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100"),
]
MUX_ROW_GAP = 1.0      # NMOS guard ring to the PMOS n-well, room for the SBL strap
LINE_CLEARANCE = 0.405 # guard ring tap to the centre of the nearest select line


def colmux(cells):
    """Four transmission gates, the BLB half drawn as the mirror image of the BL half."""
    nmos, pmos = cells["mux_n"], cells["mux_p"]
    n, p = terminals(nmos), terminals(pmos)
    if abs(n.ring_width - p.ring_width) > 1e-6 or abs(n.ring_stripe - p.ring_stripe) > 1e-6:
        raise LayoutError("the NMOS and PMOS guard rings differ in width, so the rows cannot share a pitch")

    # guard rings of neighbours overlap on one side
    pitch = n.ring_width - n.ring_stripe
    axis = 1.5 * pitch
    y_n = 0.0
    y_p = y_n + n.bottom - MUX_ROW_GAP - p.top
    y_middle = y_n + n.bottom - MUX_ROW_GAP / 2
    left_edge = nmos.bounding_box()[0][0]
    right_edge = 2 * axis - left_edge

    top = gdstk.Cell("colmux")

    # select lines in met2, the outer gates on the outer lines
    n_ring_top = max(box[1][1] for box in boxes(nmos, TAP))
    p_ring_bottom = min(box[0][1] for box in boxes(pmos, TAP))
    lines = {
        "SEL1": y_n + n_ring_top + LINE_CLEARANCE,
        "SEL0": y_n + n_ring_top + LINE_CLEARANCE + LINE_PITCH,
        "SEL1_N": y_p + p_ring_bottom - LINE_CLEARANCE,
        "SEL0_N": y_p + p_ring_bottom - LINE_CLEARANCE - LINE_PITCH,
    }
    for name, y in lines.items():
        port(top, MET2, name, left_edge, y - LANDING / 2, right_edge, y + LANDING / 2)

    half = LANDING / 2
    for mirrored, (outer, shared, inner) in ((False, ("BL0", "SBL", "BL1")), (True, ("BLB0", "SBLB", "BLB1"))):
        def x(value):
            return 2 * axis - value if mirrored else value

        centres = (0.0, pitch)
        for select, centre in enumerate(centres):
            top.add(gdstk.Reference(nmos, (x(centre), y_n)))
            top.add(gdstk.Reference(pmos, (x(centre), y_p)))

            # gates up and down to their select lines
            line = lines[f"SEL{select}"]
            rectangle(top, MET1, x(centre - half), y_n + n.gate[0][1], x(centre + half), line + half)
            via1_landing(top, x(centre), line)
            line = lines[f"SEL{select}_N"]
            rectangle(top, MET1, x(centre - half), y_p + p.gate[1][1], x(centre + half), line - half)
            via1_landing(top, x(centre), line)

            # diffusion straps join each NMOS to the PMOS below it
            for strap_n, strap_p in ((n.left, p.left), (n.right, p.right)):
                rectangle(top, MET1, x(centre + strap_n[0][0]), y_p + strap_p[1][1],
                          x(centre + strap_n[1][0]), y_n + strap_n[0][1])

        # the inner straps of both gates carry the sense bitline
        strap_left = centres[0] + n.right[0][0]
        strap_right = centres[1] + n.left[1][0]
        port(top, MET1, shared, x(strap_left), y_middle - 0.15, x(strap_right), y_middle + 0.15)
        for centre, strap, name in ((centres[0], n.left, outer), (centres[1], n.right, inner)):
            port(top, MET1, name, x(centre + strap[0][0]), y_middle - 0.15, x(centre + strap[1][0]), y_middle + 0.15)

    # supplies on the outer guard ring sides
    for device, y, name in ((n, y_n, "VSS"), (p, y_p, "VDD")):
        (sx0, sy0), (sx1, sy1) = device.ring_left
        port(top, MET1, name, sx0, y + sy0, sx1, y + sy1)
        rectangle(top, MET1, 2 * axis - sx1, y + sy0, 2 * axis - sx0, y + sy1)
    return top


# VPP capacitor, met1 to met4
# The finger is set by via3 (0.2, via3.1) with 0.09 of met3 on adjacent sides (via3.5) and 0.065
# of met4 (m4.3), which also covers via2 (via2.1a, via2.5 asks 0.085 of met2, m3.4 asks 0.065).
FINGER_WIDTH = 0.4
FINGER_SPACE = 0.3     # met3 and met4 minimum space (m3.2, m4.2), kept on met1 and met2 too
VIA_END = 0.1          # metal beyond the last via at a finger's end, as on its sides

# Via2 and via3 of 0.2 are spaced 0.2 (via2.2, via3.2). Via1 of 0.15 (via.1a) sits under them, so
# its spacing is 0.25 (via.2 asks 0.17).
VIA_PITCH = 0.4
SPINE_WIDTH = 0.4      # same as a finger
PLATE_LAYERS = (MET1, MET2, MET3, MET4)
STACK = ((VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2))


def finger(cell, x0, y0, x1, y1):
    """One vertical finger in every plate layer, joined along its length by stacked vias."""
    for layer in PLATE_LAYERS:
        rectangle(cell, layer, x0, y0, x1, y1)
    biggest = max(size for _, size in STACK)
    count = int((y1 - y0 - 2 * VIA_END - biggest) / VIA_PITCH + 1e-9) + 1
    first = (y0 + y1) / 2 - (count - 1) * VIA_PITCH / 2
    centre = (x0 + x1) / 2
    for index in range(count):
        y = first + index * VIA_PITCH
        for layer, size in STACK:
            rectangle(cell, layer, centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)


def vppcap(fingers=24, length=9.7):
    """Interdigitated combs A (even fingers, spine below) and B (odd fingers, spine above).

    length is the facing length of neighbouring fingers, as in model/vpp.py.
    """
    if fingers < 2 or length < 2 * VIA_END + 0.2:
        raise LayoutError(f"a VPP capacitor needs two fingers and a length of at least {2 * VIA_END + 0.2} um")
    pitch = FINGER_WIDTH + FINGER_SPACE
    field_bottom = SPINE_WIDTH + FINGER_SPACE
    field_top = field_bottom + length
    spine_b = field_top + FINGER_SPACE
    cell = gdstk.Cell("vppcap")

    # fingers, each reaching past the field to its own spine
    for index in range(fingers):
        x0 = index * pitch
        if index % 2 == 0:
            finger(cell, x0, SPINE_WIDTH, x0 + FINGER_WIDTH, field_top)
        else:
            finger(cell, x0, field_bottom, x0 + FINGER_WIDTH, spine_b)

    # spines outside the field
    last_a = (fingers - 1) // 2 * 2
    last_b = (fingers - 2) // 2 * 2 + 1
    for layer in PLATE_LAYERS:
        rectangle(cell, layer, 0, 0, last_a * pitch + FINGER_WIDTH, SPINE_WIDTH)
        rectangle(cell, layer, pitch, spine_b, last_b * pitch + FINGER_WIDTH, spine_b + SPINE_WIDTH)
    for name, x, y in (("A", (last_a * pitch + FINGER_WIDTH) / 2, SPINE_WIDTH / 2),
                       ("B", (pitch + last_b * pitch) / 2 + FINGER_WIDTH / 2, spine_b + SPINE_WIDTH / 2)):
        cell.add(gdstk.Label(name, (x, y), layer=LABEL[MET1][0], texttype=LABEL[MET1][1]))
    return cell


def write(cells, path):
    """Write the cells and everything they reference, each device cell once."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    added = set()
    for cell in cells:
        for member in [cell] + cell.dependencies(True):
            if member.name not in added:
                library.add(member)
                added.add(member.name)
    library.write_gds(str(path))
    progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--fingers", type=int, default=24, help="VPP capacitor fingers, both plates")
    parser.add_argument("--length", type=float, default=9.7, help="VPP capacitor facing length (um)")
    options = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set")
    options.output.mkdir(parents=True, exist_ok=True)

    devices = generate(MUX_DEVICES, options.output / "devices")
    write([colmux(devices)], options.output / "colmux.gds")
    write([vppcap(options.fingers, options.length)], options.output / "vppcap.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
