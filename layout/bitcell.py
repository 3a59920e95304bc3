#!/usr/bin/env python3
"""Bitcell layout"""
import sys
from dataclasses import dataclass

import gdstk

from common import (LANDING, LI1, LICON, MCON, MET1, MET2, NSDM, NWELL, PSDM, TAP, VIA1, VIA1_SIZE, DIFF,
                    LayoutError, options, rectangle, write)

POLY = (66, 20)
NPC = (95, 20)

# device sizes of spice/bitcell.spice
WIDTH = 0.42
ACCESS_LENGTH = 0.5
DOWN_LENGTH = 0.15
UP_LENGTH = 0.8

# kit rules in use
CONTACT = 0.17          # licon and mcon (licon.1, ct.1)
CONTACT_TO_GATE = 0.055 # licon.11
DIFF_BEYOND = 0.06      # diffusion past a licon, one direction (licon.5c)
TAP_BEYOND = 0.12       # tap past a licon, one direction (licon.7)
ENDCAP = 0.13           # poly past diffusion (poly.8)
POLY_BEYOND = 0.08      # poly past a licon, one direction (licon.8a)
POLY_AROUND = 0.05      # poly around a licon (licon.8)
LI_BEYOND = 0.08        # li1 past a contact, one direction (li.5)
NPC_AROUND = 0.1        # npc around a poly licon
IMPLANT_AROUND = 0.125  # nsdm and psdm around diffusion (nsd.5a, psd.5a)
WELL_AROUND = 0.18      # nwell around p diffusion and n tap (difftap.8, difftap.10)
WELL_TO_NDIFF = 0.34    # difftap.9
DIFF_SPACE = 0.27       # difftap.3
POLY_SPACE = 0.21       # poly.2
POLY_TO_DIFF = 0.075    # poly.4
PC_TO_PDIFF = 0.235     # licon.9 with psdm.5a, as Magic checks it
RAIL = 0.23             # met1 line over an mcon, 0.03 each side (m1.4)
LI_SPACE = 0.17         # li.3

# vertical plan: supplies at y = 0, the bitline contact at y = HEIGHT, both shared with the mirrored neighbour
HALF_CONTACT = CONTACT / 2
DOWN_GATE = (HALF_CONTACT + CONTACT_TO_GATE, HALF_CONTACT + CONTACT_TO_GATE + DOWN_LENGTH)
UP_GATE = (DOWN_GATE[0], DOWN_GATE[0] + UP_LENGTH)
DRAIN_Y = UP_GATE[1] + CONTACT_TO_GATE + HALF_CONTACT
PDIFF_TOP = DRAIN_Y + HALF_CONTACT + DIFF_BEYOND
WORD_GATE = (PDIFF_TOP + POLY_TO_DIFF, PDIFF_TOP + POLY_TO_DIFF + ACCESS_LENGTH)
HEIGHT = WORD_GATE[1] + CONTACT_TO_GATE + HALF_CONTACT
WORD_Y = sum(WORD_GATE) / 2

# horizontal plan, right half: cross-coupling pads, PMOS, well edge, NMOS, substrate tap
PAD_X = 0.27            # the two gate pads 0.21 apart in poly
PMOS_X = PAD_X + HALF_CONTACT + PC_TO_PDIFF + WIDTH / 2
WELL_X = PMOS_X + WIDTH / 2 + WELL_AROUND
NMOS_X = WELL_X + WELL_TO_NDIFF + WIDTH / 2
TAP_X = NMOS_X + WIDTH / 2 + DIFF_SPACE + TAP_BEYOND + HALF_CONTACT
NTAP_HALF = 0.3
EDGE = TAP_X + HALF_CONTACT + TAP_BEYOND + IMPLANT_AROUND
PAD_Y = 0.71            # both gate pads, between the two cross-coupling routes in li1


@dataclass(frozen=True)
class Plan:
    """Coordinates that the column needs from the cell."""
    height: float = HEIGHT
    edge: float = EDGE
    word_y: float = WORD_Y
    bitline_x: float = NMOS_X
    supply_x: float = PMOS_X
    ground_x: float = TAP_X
    well_x: float = WELL_X


PLAN = Plan()


def mirrored(cell, layer, x0, y0, x1, y1):
    """A rectangle and its mirror image across the cell's vertical axis."""
    rectangle(cell, layer, x0, y0, x1, y1)
    rectangle(cell, layer, -x0, y0, -x1, y1)


def square(cell, layer, x, y, size=CONTACT):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def word_strap(cell, x, y):
    """Poly licon, li1, mcon, met1 and via1 up to a met2 line, all centred on (x, y)."""
    square(cell, LICON, x, y)
    rectangle(cell, NPC, x - HALF_CONTACT - NPC_AROUND, y - HALF_CONTACT - NPC_AROUND,
              x + HALF_CONTACT + NPC_AROUND, y + HALF_CONTACT + NPC_AROUND)
    rectangle(cell, LI1, x - HALF_CONTACT - LI_BEYOND, y - HALF_CONTACT, x + HALF_CONTACT + LI_BEYOND, y + HALF_CONTACT)
    square(cell, MCON, x, y)
    square(cell, MET1, x, y, LANDING)
    square(cell, VIA1, x, y, VIA1_SIZE)


def bitcell():
    """The 6T cell, BL on the left and BLB on the right, symmetric but for the cross-coupling in li1."""
    cell = gdstk.Cell("bitcell")
    half_width = WIDTH / 2

    # NMOS strips at both outer sides, shared contacts at both ends
    mirrored(cell, DIFF, -NMOS_X - half_width, -HALF_CONTACT - DIFF_BEYOND,
             -NMOS_X + half_width, HEIGHT + HALF_CONTACT + DIFF_BEYOND)
    mirrored(cell, NSDM, -NMOS_X - half_width - IMPLANT_AROUND, -HALF_CONTACT - DIFF_BEYOND - IMPLANT_AROUND,
             -NMOS_X + half_width + IMPLANT_AROUND, HEIGHT + HALF_CONTACT + DIFF_BEYOND + IMPLANT_AROUND)

    # PMOS strips in the n-well on the axis
    mirrored(cell, DIFF, -PMOS_X - half_width, -HALF_CONTACT - DIFF_BEYOND, -PMOS_X + half_width, PDIFF_TOP)
    mirrored(cell, PSDM, -PMOS_X - half_width - IMPLANT_AROUND, -HALF_CONTACT - DIFF_BEYOND - IMPLANT_AROUND,
             -PMOS_X + half_width + IMPLANT_AROUND, PDIFF_TOP + IMPLANT_AROUND)
    rectangle(cell, NWELL, -WELL_X, -HALF_CONTACT - DIFF_BEYOND - WELL_AROUND, WELL_X, HEIGHT)

    # n-tap between the PMOS sources, p-taps beyond the NMOS sources
    tap_y = HALF_CONTACT + DIFF_BEYOND
    rectangle(cell, TAP, -NTAP_HALF, -tap_y, NTAP_HALF, tap_y)
    rectangle(cell, NSDM, -PMOS_X + half_width + IMPLANT_AROUND, -tap_y - IMPLANT_AROUND,
              PMOS_X - half_width - IMPLANT_AROUND, tap_y + IMPLANT_AROUND)
    square(cell, LICON, 0, 0)
    mirrored(cell, TAP, -TAP_X - HALF_CONTACT - TAP_BEYOND, -tap_y, -TAP_X + HALF_CONTACT + TAP_BEYOND, tap_y)
    mirrored(cell, PSDM, -EDGE, -tap_y - IMPLANT_AROUND, -NMOS_X - half_width - IMPLANT_AROUND, tap_y + IMPLANT_AROUND)

    # gates: wordline across the cell, each inverter's gate from its NMOS to its PMOS and on to its pad
    rectangle(cell, POLY, -NMOS_X - half_width - ENDCAP, WORD_GATE[0], NMOS_X + half_width + ENDCAP, WORD_GATE[1])
    mirrored(cell, POLY, -NMOS_X - half_width - ENDCAP, DOWN_GATE[0], -PMOS_X, DOWN_GATE[1])
    mirrored(cell, POLY, -PMOS_X - half_width - ENDCAP, UP_GATE[0], -PMOS_X + half_width + ENDCAP, UP_GATE[1])
    pad_half = HALF_CONTACT + POLY_AROUND
    pad_inner = PAD_X - HALF_CONTACT - POLY_BEYOND
    mirrored(cell, POLY, -PMOS_X, PAD_Y - pad_half, -pad_inner, PAD_Y + pad_half)
    if 2 * pad_inner < POLY_SPACE - 1e-9:
        raise LayoutError("the gate pads are closer than the poly spacing")

    # gate pads: the left gate (QB) is reached at -PAD_X, the right gate (Q) at +PAD_X
    for x in (-PAD_X, PAD_X):
        square(cell, LICON, x, PAD_Y)
    rectangle(cell, NPC, -PAD_X - HALF_CONTACT - NPC_AROUND, PAD_Y - HALF_CONTACT - NPC_AROUND,
              PAD_X + HALF_CONTACT + NPC_AROUND, PAD_Y + HALF_CONTACT + NPC_AROUND)

    # diffusion contacts: sources at y = 0, drains at DRAIN_Y, bitlines at HEIGHT
    for x in (-NMOS_X, -PMOS_X, PMOS_X, NMOS_X):
        square(cell, LICON, x, 0)
        square(cell, LICON, x, DRAIN_Y)
    for x in (-TAP_X, TAP_X):
        square(cell, LICON, x, 0)
    for x in (-NMOS_X, NMOS_X):
        square(cell, LICON, x, HEIGHT)
        rectangle(cell, LI1, x - HALF_CONTACT - LI_BEYOND, HEIGHT - HALF_CONTACT,
                  x + HALF_CONTACT + LI_BEYOND, HEIGHT + HALF_CONTACT)
        square(cell, MCON, x, HEIGHT)

    # supplies in li1: VDD bar over the PMOS sources and the n-tap, VSS stubs from the NMOS to the p-taps
    reach = HALF_CONTACT + LI_BEYOND
    rectangle(cell, LI1, -PMOS_X - reach, -HALF_CONTACT, PMOS_X + reach, HALF_CONTACT)
    mirrored(cell, LI1, -TAP_X - reach, -HALF_CONTACT, -NMOS_X + reach, HALF_CONTACT)
    for x in (-PMOS_X, PMOS_X, -TAP_X, TAP_X):
        square(cell, MCON, x, 0)

    # Q: left drains, down past the n-tap bar and up to the right gate's pad
    low = (HALF_CONTACT + LI_SPACE, HALF_CONTACT + LI_SPACE + CONTACT)
    rectangle(cell, LI1, -NMOS_X - reach, DRAIN_Y - HALF_CONTACT, -PMOS_X + reach, DRAIN_Y + HALF_CONTACT)
    rectangle(cell, LI1, -PMOS_X - HALF_CONTACT, low[0], -PMOS_X + HALF_CONTACT, DRAIN_Y + HALF_CONTACT)
    rectangle(cell, LI1, -PMOS_X - HALF_CONTACT, low[0], PAD_X + HALF_CONTACT, low[1])
    rectangle(cell, LI1, PAD_X - HALF_CONTACT, low[0], PAD_X + HALF_CONTACT, PAD_Y + HALF_CONTACT)
    rectangle(cell, LI1, PAD_X - reach, PAD_Y - HALF_CONTACT, PAD_X + reach, PAD_Y + HALF_CONTACT)

    # QB: right drains, straight across above the pads and down to the left gate's pad
    rectangle(cell, LI1, -PAD_X - HALF_CONTACT, DRAIN_Y - HALF_CONTACT, NMOS_X + reach, DRAIN_Y + HALF_CONTACT)
    rectangle(cell, LI1, -PAD_X - HALF_CONTACT, PAD_Y - HALF_CONTACT, -PAD_X + HALF_CONTACT, DRAIN_Y)
    rectangle(cell, LI1, -PAD_X - reach, PAD_Y - HALF_CONTACT, -PAD_X + reach, PAD_Y + HALF_CONTACT)

    # wordline strap on the axis
    word_strap(cell, 0, WORD_Y)
    rectangle(cell, MET2, -EDGE, WORD_Y - LANDING / 2, EDGE, WORD_Y + LANDING / 2)

    # met1 lines along the column: VSS, BL, VDD, VDD, BLB, VSS
    for x in (-TAP_X, -NMOS_X, -PMOS_X, PMOS_X, NMOS_X, TAP_X):
        rectangle(cell, MET1, x - RAIL / 2, -HALF_CONTACT - DIFF_BEYOND, x + RAIL / 2, HEIGHT + HALF_CONTACT + DIFF_BEYOND)
    return cell


def main(argv=None):
    parsed = options(__doc__, argv)
    write([bitcell()], parsed.output / "bitcell.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
