#!/usr/bin/env python3
"""Bitline column layout"""
import sys

import gdstk

from bitcell import (CONTACT, CONTACT_TO_GATE, DIFF_BEYOND, ENDCAP, HALF_CONTACT, IMPLANT_AROUND, LI_BEYOND,
                     PC_TO_PDIFF, PLAN, POLY, POLY_AROUND, POLY_BEYOND, POLY_TO_DIFF, RAIL, WIDTH, bitcell, square,
                     word_strap)
from common import (DIFF, LANDING, LI1, LICON, MCON, MET1, MET2, NWELL, PSDM, VIA1, VIA1_SIZE, LayoutError,
                    options, port, progress, rectangle, write)

CELLS = 16

# precharge sizes of spice/precharge.spice
CHARGE_WIDTH = 2.0
EQUALIZE_WIDTH = 1.0
PRECHARGE_LENGTH = 0.15

CONTACT_PITCH = 0.34    # licon.2
PRECHARGE_GAP = 0.45    # supply row of the last cell to the charge devices, clear of its n-tap implant
JOG_Y = 0.345           # bitline jog above the last supply row, 0.17 clear of its li1
PIN_LENGTH = 0.7        # met1 lines below the first cell, for the pins and the VSS strap
TOP_MARGIN = 0.3


def contact_column(cell, x, y0, y1):
    """As many licons as fit along a diffusion column, centred."""
    count = int((y1 - y0 - 2 * DIFF_BEYOND - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    first = (y0 + y1) / 2 - (count - 1) * CONTACT_PITCH / 2
    for index in range(count):
        square(cell, LICON, x, first + index * CONTACT_PITCH)


def precharge(cell, base):
    """Two charge devices sharing the VDD contact, and the equalizer above them, from the supply row at base."""
    column = CONTACT + 2 * CONTACT_TO_GATE + PRECHARGE_LENGTH
    half_diffusion = column + HALF_CONTACT + DIFF_BEYOND
    charge = (base + PRECHARGE_GAP, base + PRECHARGE_GAP + CHARGE_WIDTH)
    bar = (charge[1] + POLY_TO_DIFF, charge[1] + POLY_TO_DIFF + PRECHARGE_LENGTH)
    equalize = (bar[1] + POLY_TO_DIFF, bar[1] + POLY_TO_DIFF + EQUALIZE_WIDTH)
    pad_y = equalize[1] + PC_TO_PDIFF + HALF_CONTACT
    top = pad_y + LANDING / 2 + TOP_MARGIN

    # diffusions in the n-well
    for y0, y1 in (charge, equalize):
        rectangle(cell, DIFF, -half_diffusion, y0, half_diffusion, y1)
    # Widen the implant to the outer edges of the cells' PMOS implant, which it meets, to avoid a neck under psdm.2.
    tap_implant = HALF_CONTACT + DIFF_BEYOND + IMPLANT_AROUND
    rectangle(cell, PSDM, -PLAN.supply_x - WIDTH / 2 - IMPLANT_AROUND, base + tap_implant,
              PLAN.supply_x + WIDTH / 2 + IMPLANT_AROUND, equalize[1] + IMPLANT_AROUND)
    rectangle(cell, NWELL, -PLAN.well_x, base, PLAN.well_x, top)

    # PRE_N in poly: charge gates, their bar, the equalizer gate and its pad
    gate = column / 2
    for x in (-gate, gate):
        rectangle(cell, POLY, x - PRECHARGE_LENGTH / 2, charge[0] - ENDCAP, x + PRECHARGE_LENGTH / 2, bar[1])
    rectangle(cell, POLY, -gate - PRECHARGE_LENGTH / 2, bar[0], gate + PRECHARGE_LENGTH / 2, bar[1])
    rectangle(cell, POLY, -PRECHARGE_LENGTH / 2, bar[0], PRECHARGE_LENGTH / 2, pad_y)
    rectangle(cell, POLY, -HALF_CONTACT - POLY_BEYOND, pad_y - HALF_CONTACT - POLY_AROUND,
              HALF_CONTACT + POLY_BEYOND, pad_y + HALF_CONTACT + POLY_AROUND)
    word_strap(cell, 0, pad_y)
    port(cell, MET2, "PRE_N", -PLAN.edge, pad_y - LANDING / 2, PLAN.edge, pad_y + LANDING / 2)

    # contacts: BL and BLB columns through both devices, VDD between the charge gates
    for x in (-column, column):
        contact_column(cell, x, *charge)
        contact_column(cell, x, *equalize)
    contact_column(cell, 0, *charge)

    # li1: bitline columns jog out to the met1 bitlines, VDD runs down to the last supply row
    jog = base + JOG_Y
    for side in (-1, 1):
        rectangle(cell, LI1, side * (column - HALF_CONTACT), jog - HALF_CONTACT,
                  side * (column + HALF_CONTACT), equalize[1] - DIFF_BEYOND + LI_BEYOND)
        rectangle(cell, LI1, side * (column - HALF_CONTACT), jog - HALF_CONTACT,
                  side * (PLAN.bitline_x + HALF_CONTACT), jog + HALF_CONTACT)
        square(cell, MCON, side * PLAN.bitline_x, jog)
    rectangle(cell, LI1, -HALF_CONTACT, base, HALF_CONTACT, charge[1] - DIFF_BEYOND + LI_BEYOND)
    return top


def column():
    """Sixteen bitcells, every other one mirrored, under the precharge, with the pins at the bottom."""
    cell_view = bitcell()
    top = gdstk.Cell("column")
    height = PLAN.height

    # cells: WL0 at the bottom, odd cells turned over so that neighbours share their contact rows
    for index in range(CELLS):
        if index % 2:
            top.add(gdstk.Reference(cell_view, (0, (index + 1) * height), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell_view, (0, index * height)))
        y = (height - PLAN.word_y if index % 2 else PLAN.word_y) + index * height
        port(top, MET2, f"WL{index}", -PLAN.edge, y - LANDING / 2, PLAN.edge, y + LANDING / 2)

    # precharge on the supply row of the last cell
    base = CELLS * height
    ceiling = precharge(top, base)

    # met1 lines: supplies over the whole height, bitlines up to their jogs
    bottom = -PIN_LENGTH
    for x in (PLAN.ground_x, PLAN.supply_x):
        for side in (-1, 1):
            rectangle(top, MET1, side * x - RAIL / 2, bottom, side * x + RAIL / 2, ceiling)
    for side in (-1, 1):
        x = side * PLAN.bitline_x
        rectangle(top, MET1, x - RAIL / 2, bottom, x + RAIL / 2, base + JOG_Y + HALF_CONTACT + DIFF_BEYOND)

    # VSS strap in met2 joins the two outer lines below the first cell
    strap = bottom + PIN_LENGTH / 2
    rectangle(top, MET2, -PLAN.edge, strap - LANDING / 2, PLAN.edge, strap + LANDING / 2)
    for side in (-1, 1):
        x = side * PLAN.ground_x
        square(top, MET1, x, strap, LANDING)
        square(top, VIA1, x, strap, VIA1_SIZE)

    # pins at the bottom ends of the met1 lines
    pin = bottom + 0.2
    for name, x in (("BL", -PLAN.bitline_x), ("BLB", PLAN.bitline_x), ("VDD", -PLAN.supply_x),
                    ("VSS", -PLAN.ground_x)):
        port(top, MET1, name, x - RAIL / 2, bottom, x + RAIL / 2, pin)
    progress(f"column of {CELLS} cells, {2 * PLAN.edge:.3f} by {ceiling - bottom:.3f} um")
    return top


def main(argv=None):
    parsed = options(__doc__, argv)
    write([column()], parsed.output / "column.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
