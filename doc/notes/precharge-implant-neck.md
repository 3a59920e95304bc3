# Implant neck under the precharge

## Seen

The first drawing of `column` failed the kit's KLayout deck with two psdm.2 errors (psdm width
under 0.38 um) at (-0.583, 31.31) and (0.582, 31.31), on the supply row of the last cell. Magic's
full rules found nothing there.

## Cause

The precharge's p+ implant began at the top edge of the n-tap implant of the last supply row, 0.27 um
above it, and spanned only the precharge diffusions and 0.125 um more (x up to 0.7 um). The bitcells'
PMOS implant ends on the same edge and spans 0.465 to 1.135 um. The two shapes touched along
0.235 um only, so their union had a neck narrower than the rule.

## Fix

`layout/column.py` widens the precharge implant to the outer edges of the bitcells' PMOS implant
(1.135 um from the axis), so that the two shapes share their whole top edge.
