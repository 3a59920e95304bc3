#!/usr/bin/env python3
"""VPP capacitor layout"""
import sys

import gdstk

from common import LABEL, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, LayoutError, options, rectangle, write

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


def vppcap(fingers=32, length=12.5, spacing=FINGER_SPACE, name="vppcap"):
    """Interdigitated combs A (even fingers, spine below) and B (odd fingers, spine above).

    length is the facing length of neighbouring fingers, as in model/vpp.py.
    """
    if fingers < 2 or length < 2 * VIA_END + 0.2:
        raise LayoutError(f"a VPP capacitor needs two fingers and a length of at least {2 * VIA_END + 0.2} um")
    if spacing < FINGER_SPACE:
        raise LayoutError(f"a VPP capacitor's fingers must be at least {FINGER_SPACE} um apart")
    pitch = FINGER_WIDTH + spacing
    field_bottom = SPINE_WIDTH + spacing
    field_top = field_bottom + length
    spine_b = field_top + spacing
    cell = gdstk.Cell(name)

    # fingers, each reaching past the field to its own spine
    for index in range(fingers):
        x0 = index * pitch
        if index % 2 == 0:
            finger(cell, x0, SPINE_WIDTH, x0 + FINGER_WIDTH, field_top)
        else:
            finger(cell, x0, field_bottom, x0 + FINGER_WIDTH, spine_b)

    # spines outside the field, each as wide as the cell, so that both edges of the cell look alike
    right = (fingers - 1) * pitch + FINGER_WIDTH
    for layer in PLATE_LAYERS:
        rectangle(cell, layer, 0, 0, right, SPINE_WIDTH)
        rectangle(cell, layer, 0, spine_b, right, spine_b + SPINE_WIDTH)
    for name, y in (("A", SPINE_WIDTH / 2), ("B", spine_b + SPINE_WIDTH / 2)):
        cell.add(gdstk.Label(name, (right / 2, y), layer=LABEL[MET1][0], texttype=LABEL[MET1][1]))
    return cell



def main(argv=None):
    parsed = options(__doc__, argv, [
        ("--fingers", int, 32, "fingers, both plates"),
        ("--length", float, 12.5, "facing length (um)"),
    ])
    write([vppcap(parsed.fingers, parsed.length)], parsed.output / "vppcap.gds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"error: {error}")
