#!/usr/bin/env python3
"""Column mux layout"""
import sys

import gdstk

from common import (LANDING, LINE_PITCH, MET1, MET2, TAP, Device, LayoutError, boxes, generate, options,
                    port, rectangle, terminals, via1_landing, write)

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



def main(argv=None):
    parsed = options(__doc__, argv)
    devices = generate(MUX_DEVICES, parsed.output / "devices" / "colmux")
    write([colmux(devices)], parsed.output / "colmux.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
