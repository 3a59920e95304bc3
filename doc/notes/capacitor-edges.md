# Edges of the translated capacitors

## Seen

With both capacitors placed in one orientation, the extraction coupled `isolate_n` by 10.7 aF to
`inp` and not at all to `inn`, and AZ by 8.8 aF more to `inp` than to `inn`.

## Cause

The capacitor cell is not symmetric: its left finger belongs to plate A and its right finger to
plate B, and each spine stopped short of the other plate's outer finger. Beside the axis the left
capacitor therefore showed the end of a plate B finger to the tracks below it, while the right
capacitor showed plate A there.

## Fix

Both spines of `vppcap` now run the full width of the cell, so each capacitor is closed by plate A
below and plate B above along its whole width, and a VSS shield of all four metals stands 2 um
from each side. The gate nodes now differ by less than 1 aF to every clock.
