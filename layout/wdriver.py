#!/usr/bin/env python3
"""Write driver layout"""
import sys

import gdstk

from common import (LANDING, LINE_PITCH, MET1, MET2, TAP, Device, LayoutError, boxes, generate, options, port,
                    rectangle, terminals, via1_landing, write)

# write driver
WDRIVER_DEVICES = [
    Device("stack_n", "sky130_fd_pr__nfet_01v8",
           "w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100"),
    Device("invert_n", "sky130_fd_pr__nfet_01v8",
           "w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100"),
    Device("invert_p", "sky130_fd_pr__pfet_01v8",
           "w 0.84 l 0.15 nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100"),
]
ROW_GAP = 0.5          # implants of the enable and data rows
WELL_GAP = 1.0         # NMOS implant to the n-well of the inverter PMOS, as in the mux
LINE_CLEARANCE = 0.405 # guard ring tap to the centre of a track
EDGE = 1.25            # outer device column to the WE and WE_N verticals at the cell's sides
BAR = 0.3              # DIN_N bar below the inverter NMOS
GRID = 0.005


def snapped(value):
    return round(value / GRID) * GRID


def tap_top(cell):
    return max(box[1][1] for box in boxes(cell, TAP))


def tap_bottom(cell):
    return min(box[0][1] for box in boxes(cell, TAP))


def wdriver(cells):
    """Two pull-down stacks with their clamps, the SBL side the mirror image of the SBLB side, over the inverters."""
    stack, invert_n, invert_p = cells["stack_n"], cells["invert_n"], cells["invert_p"]
    s, n, p = terminals(stack), terminals(invert_n), terminals(invert_p)
    pitch = s.ring_width - s.ring_stripe
    if any(abs(t.ring_width - s.ring_width) > 1e-6 for t in (n, p)) or abs(n.left[0][0] - p.left[0][0]) > 1e-6:
        raise LayoutError("the inverter devices do not share the stack's ring pitch and strap places")
    axis = 1.5 * pitch
    half = LANDING / 2
    strap = s.left[1][0] - s.left[0][0]
    x_we_n = -EDGE
    x_we = 3 * pitch + EDGE

    # stack the tracks and rows from the bottom
    y_bottom_we = 0.0
    y_bottom_din = y_bottom_we + LINE_PITCH
    y_p = y_bottom_din + LINE_CLEARANCE - tap_bottom(invert_p)
    y_n = y_p + p.top + WELL_GAP - n.bottom
    y_outputs = snapped((y_p + p.ring_left[1][1] + y_n + n.ring_left[0][1]) / 2)
    y_we_track = y_n + tap_top(invert_n) + LINE_CLEARANCE
    y_din_track = y_we_track + LINE_PITCH
    y_we_n_track = y_din_track + LINE_PITCH
    y_d = y_we_n_track + LINE_CLEARANCE + tap_top(stack)
    y_e = y_d - s.bottom + ROW_GAP - s.bottom
    y_stack = snapped((y_d - s.ring_left[0][1] + y_e + s.ring_left[0][1]) / 2)
    y_we_bar = y_e + tap_top(stack) + LINE_CLEARANCE

    top = gdstk.Cell("wdriver")

    # place the stacks and clamps, the SBLB side on the left
    for mirrored, (bitline, data_end) in ((False, ("SBLB", y_bottom_din - half)),
                                          (True, ("SBL", y_outputs - BAR / 2))):
        def x(value):
            return 2 * axis - value if mirrored else value

        def wire(x0, y0, x1, y1):
            rectangle(top, MET1, x(x0), y0, x(x1), y1)

        top.add(gdstk.Reference(stack, (x(0.0), y_e)))
        top.add(gdstk.Reference(stack, (x(0.0), y_d), x_reflection=True))
        top.add(gdstk.Reference(stack, (x(pitch), y_d), x_reflection=True))

        # run the gates to WE, the data input and WE_N
        wire(-half, y_e + s.gate[0][1], half, y_we_bar + half)
        wire(-half, y_d - s.gate[0][1], half, data_end)
        wire(pitch - half, y_d - s.gate[0][1], pitch + half, y_we_n_track - half)
        via1_landing(top, x(pitch), y_we_n_track)

        # join the stack node of the enable device, the data device and the clamp
        wire(s.right[0][0], y_d - s.right[0][1], s.right[1][0], y_e + s.right[0][1])
        wire(s.right[0][0], y_stack - strap / 2, pitch + s.left[1][0], y_stack + strap / 2)
        wire(pitch + s.left[0][0], y_d - s.left[0][1], pitch + s.left[1][0], y_stack + strap / 2)

        # tie the sources to the guard rings, and the rings to the rows above and below
        wire(s.ring_left[0][0], y_d - s.left[1][1], s.left[1][0], y_d - s.left[0][1])
        wire(pitch + s.right[0][0], y_d - s.right[1][1], pitch + s.ring_right[1][0], y_d - s.right[0][1])
        wire(s.ring_left[0][0], y_d - s.ring_left[0][1], s.ring_left[1][0], y_e + s.ring_left[0][1])
        wire(s.ring_right[0][0], y_n + n.ring_left[1][1], s.ring_right[1][0], y_d - s.ring_right[1][1])

        # label the bitline on a short stub, to keep it clear of the stack node
        port(top, MET1, bitline, x(s.left[0][0]), y_stack - strap / 2,
             x(s.left[1][0]), y_e + (s.left[0][1] + s.left[1][1]) / 2)

    # place the inverters, WE in the left column and DIN in the right
    for column in (pitch, 2 * pitch):
        top.add(gdstk.Reference(invert_n, (column, y_n)))
        top.add(gdstk.Reference(invert_p, (column, y_p)))
    for column, drain, source, side in ((pitch, n.left, n.right, n.ring_right),
                                        (2 * pitch, n.right, n.left, n.ring_left)):
        rectangle(top, MET1, column + drain[0][0], y_p + p.left[1][1], column + drain[1][0], y_n + drain[0][1])
        for device, y in ((n, y_n), (p, y_p)):
            rectangle(top, MET1, column + min(source[0][0], side[0][0]), y + device.right[0][1],
                      column + max(source[1][0], side[1][0]), y + device.right[1][1])

    # run the inverter gates to their tracks
    for column, upper, lower in ((pitch, y_we_track, y_bottom_we), (2 * pitch, y_din_track, y_bottom_din)):
        rectangle(top, MET1, column - half, y_n + n.gate[0][1], column + half, upper + half)
        via1_landing(top, column, upper)
        rectangle(top, MET1, column - half, y_p + p.gate[1][1], column + half, lower - half)
        via1_landing(top, column, lower)

    # route DIN to the inverter gates and the SBLB data gate
    for y in (y_din_track, y_bottom_din):
        via1_landing(top, 0.0, y)
    rectangle(top, MET2, -half, y_din_track - half, 2 * pitch + half, y_din_track + half)
    port(top, MET2, "DIN", -half, y_bottom_din - half, 2 * pitch + half, y_bottom_din + half)

    # route DIN_N to the SBL data gate
    rectangle(top, MET1, 2 * pitch + n.right[0][0], y_outputs - BAR / 2, 3 * pitch + half, y_outputs + BAR / 2)

    # route WE_N round the left side to both clamps
    drain_centre = pitch + (n.left[0][0] + n.left[1][0]) / 2
    via1_landing(top, drain_centre, y_outputs)
    via1_landing(top, x_we_n, y_outputs)
    rectangle(top, MET2, x_we_n - half, y_outputs - half, drain_centre + half, y_outputs + half)
    rectangle(top, MET1, x_we_n - half, y_outputs, x_we_n + half, y_we_n_track)
    via1_landing(top, x_we_n, y_we_n_track)
    rectangle(top, MET2, x_we_n - half, y_we_n_track - half, 2 * pitch + half, y_we_n_track + half)

    # route WE from the enable gates down the right side
    port(top, MET1, "WE", -half, y_we_bar - half, x_we + half, y_we_bar + half)
    rectangle(top, MET1, x_we - half, y_bottom_we, x_we + half, y_we_bar)
    for y in (y_we_track, y_bottom_we):
        via1_landing(top, x_we, y)
    rectangle(top, MET2, pitch - half, y_we_track - half, x_we + half, y_we_track + half)
    rectangle(top, MET2, pitch - half, y_bottom_we - half, x_we + half, y_bottom_we + half)

    # label the supplies
    port(top, MET1, "VDD", pitch + p.ring_left[0][0], y_p + p.ring_left[0][1],
         pitch + p.ring_left[1][0], y_p + p.ring_left[1][1])
    port(top, MET1, "VSS", s.ring_left[0][0], y_d - s.ring_left[1][1], s.ring_left[1][0], y_d - s.ring_left[0][1])
    return top


def main(argv=None):
    parsed = options(__doc__, argv)
    devices = generate(WDRIVER_DEVICES, parsed.output / "devices" / "wdriver")
    write([wdriver(devices)], parsed.output / "wdriver.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
