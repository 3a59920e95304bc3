"""Bamvel layout helpers

Layers, shapes, Magic's device generators and the GDS writer that every drawn cell shares.
"""
import argparse
import os
import subprocess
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
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# via1 and its landings
VIA1_SIZE = 0.15       # via.1a
LANDING = 0.32         # via1 with 0.085 of met1 (via.5a) and met2 (m2.5) on every side
LINE_PITCH = 0.5       # met2 lines of 0.32 with 0.18 between them (m2.2 asks 0.14)

VIA2_SIZE = 0.2
VIA2_LANDING = 0.37    # via2 with 0.085 of met2 along the track (via2.4a)
STRIPE = 0.17          # tap, licon and mcon stripe of a guard ring, as Magic draws them
SPACING = {MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}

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


def contacts(cell, layer, pitch, x0, y0, x1, y1):
    """A row of 0.17 um contacts along a stripe, centred and clear of its ends by 0.4 um."""
    vertical = y1 - y0 > x1 - x0
    length = (y1 - y0) if vertical else (x1 - x0)
    count = int((length - 0.8 - STRIPE) / pitch) + 1
    for index in range(count):
        offset = (length - (count - 1) * pitch) / 2 + index * pitch
        if vertical:
            rectangle(cell, layer, x0, y0 + offset - STRIPE / 2, x1, y0 + offset + STRIPE / 2)
        else:
            rectangle(cell, layer, x0 + offset - STRIPE / 2, y0, x0 + offset + STRIPE / 2, y1)


def tap_stripe(cell, x0, y0, x1, y1):
    """A substrate tap stripe as in Magic's guard rings: tap, li1 and licons, in p+ implant."""
    rectangle(cell, TAP, x0, y0, x1, y1)
    rectangle(cell, LI1, x0, y0, x1, y1)
    rectangle(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    contacts(cell, LICON, 0.34, x0, y0, x1, y1)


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




def options(description, argv=None, extra=()):
    """Command-line options of a cell script: the output folder and the cell's own."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    for name, kind, default, text in extra:
        parser.add_argument(name, type=kind, default=default, help=text)
    parsed = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set")
    parsed.output.mkdir(parents=True, exist_ok=True)
    return parsed
