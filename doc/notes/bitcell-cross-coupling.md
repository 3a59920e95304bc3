# Cross-coupling of the mirrored bitcell

## Seen

The bitcell was to be drawn with its BLB half the exact mirror image of its BL half. No such
drawing of the 6T cell exists.

## Cause

Q joins the left drains to the gates on the right, so it crosses the cell's axis, and QB, its mirror
image, would cross at the same point in the same layer and short to it. The same holds for any
layer in which the crossing is made.

## Fix

`layout/bitcell.py` keeps every layer but li1 exactly symmetric. Both gate pads lie 0.27 um from the
axis at the same height, the QB gate's pad on the left and the Q gate's pad on the right, so the
poly stays symmetric and the two nets cross in li1 only. Q leaves its drains downwards and reaches
its pad from below, under the QB pad. QB runs straight across from its drains above both pads and
drops onto its pad. The extracted column shows what the difference costs: a wordline couples
0.085 fF to Q and 0.129 fF to QB, Q carries 0.95 fF and QB 0.85 fF, and BL carries 17 aF more than
BLB. `tests/test_column_layout.py` holds every other layer to the mirror image and confines the
li1 difference to the region between the PMOS strips.
