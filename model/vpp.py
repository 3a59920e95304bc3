#!/usr/bin/env python3
"""VPP capacitor estimate"""
import argparse
import math
import sys
from dataclasses import dataclass

EPSILON_0 = 8.854e-3          # fF/um
EPSILON_R = 3.9               # inter-metal oxide, one value for the whole stack

# sky130 metal stack, met1 to met4 (um)
METAL_THICKNESS = {"met1": 0.36, "met2": 0.36, "met3": 0.845, "met4": 0.845}
VIA_HEIGHT = {"via": 0.27, "via2": 0.42, "via3": 0.39}
MET1_HEIGHT = 1.376           # bottom of met1 above the substrate


@dataclass
class Geometry:
    fingers: int = 32         # alternate between plates A and B
    length: float = 12.5      # finger length (um)
    width: float = 0.4        # sets by the via2 and via3 enclosures of a stacked via
    spacing: float = 0.3      # met3 and met4 minimum space, used on every layer
    via_fill: float = 0.5     # share of each via layer's height filled by the stacked vias


def plate_height(geometry):
    metals = sum(METAL_THICKNESS.values())
    vias = sum(VIA_HEIGHT.values())
    return metals + geometry.via_fill * vias


def lateral_capacitance_per_length(geometry):
    """Parallel plate between two vertical plates, plus fringe at their top and bottom edges (fF/um)."""
    epsilon = EPSILON_0 * EPSILON_R
    plate = epsilon * plate_height(geometry) / geometry.spacing
    fringe = 2 * (epsilon / math.pi) * math.log(1 + geometry.width / geometry.spacing)
    return plate + fringe


def coupling_capacitance(geometry):
    if geometry.fingers < 2 or geometry.length <= 0 or geometry.width <= 0 or geometry.spacing <= 0:
        raise ValueError("a VPP capacitor needs at least two fingers and positive sizes")
    gaps = geometry.fingers - 1
    return gaps * geometry.length * lateral_capacitance_per_length(geometry)


def bottom_plate_capacitance(geometry):
    """One plate to the substrate (fF): its half of the footprint under met1, plus its half of the outline fringe."""
    epsilon = EPSILON_0 * EPSILON_R
    width, height = footprint(geometry)
    area = epsilon * width * height / MET1_HEIGHT
    fringe_per_length = epsilon * 2.80 * (METAL_THICKNESS["met1"] / MET1_HEIGHT) ** 0.222
    outline = 2 * (width + height) * fringe_per_length
    return (area + outline) / 2


def footprint(geometry):
    width = geometry.fingers * geometry.width + (geometry.fingers - 1) * geometry.spacing
    return width, geometry.length


def density(geometry):
    width, height = footprint(geometry)
    return coupling_capacitance(geometry) / (width * height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fingers", type=int, default=Geometry.fingers)
    parser.add_argument("--length", type=float, default=Geometry.length)
    arguments = parser.parse_args(argv)
    geometry = Geometry(fingers=arguments.fingers, length=arguments.length)
    width, height = footprint(geometry)
    print(f"coupling_ff = {coupling_capacitance(geometry):.2f}")
    print(f"bottom_plate_ff = {bottom_plate_capacitance(geometry):.2f}")
    print(f"footprint_um = {width:.2f} x {height:.2f}")
    print(f"density_ff_per_um2 = {density(geometry):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
