# Separate guard rings in the sense amplifier

## Seen

The first drawing of `sense_amp` failed LVS with "the device at (-3.055, 2.9) reaches the rest of
its net only through the well or substrate: join them with metal", for every device but the one at
the end of each group. DRC in both decks then reported met1.2 and m1.2 at the centre inverter of
the isolation row, where the VSS strap's via met a source tie 0.135 um away, and licon.2 where
the capacitors' tap stripes meet.

## Cause

The devices come from Magic's generator with different widths, so their guard rings have different
heights and their side contacts sit on different pitches. Overlapping the rings, as the mux does,
would put the contacts of two devices on one stripe out of step. The rings are therefore drawn
0.3 um apart, and each ring is a tap of its own that only the well or the substrate joins to its
neighbour. The via landing on a ring's met1 is wider than the 0.23 um ring metal, so it left a
notch beside a tie that covered only part of the ring's height. At the T-junctions of the
capacitors' tap ring, the licons of the crossing stripes came within 0.03 um of each other.

## Fix

`layout/sense_amp.py` bridges the 0.3 um gap between neighbouring rings with met1 and with the ring's
implant, and draws one n-well over each PMOS group. Where a supply strap lands, the ring's met1 is
widened to the via landing over its whole height. The contacts of a tap stripe stay 0.4 um clear
of its ends.
