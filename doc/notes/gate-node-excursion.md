# Gate node below ground on full-window reads

## Seen

The `function` bench at ff_hot drove the preamplifier's gate node to -0.33 V during reads, while
the decisions were all correct.

## Cause

That bench raises the wordline for the whole WL_EN window of 1.1 ns. On a 16-cell bitline the cell
then pulls the bitline down by more than 1 V, and Cs carries the step onto the floating gate. The
junctions of the auto-zero switch on that node are then forward-biased by 0.33 V at 105 C until
the next auto-zero restores the node.

## Fix

A diode-connected PMOS on each plate now stops the plate about a PMOS threshold below VDD, so a
full-window read no longer takes the gate below ground, and the PMOS halves of the auto-zero
switches have the standard threshold (doc/notes/full-swing-recovery.md). Back to back, where AZ
stays open, the charge that the switches passed while the gate was low had moved the next read's
threshold, so the next auto-zero did not clear it. The `function` bench reports the gate's
excursion over writes only, where the isolation switches must keep it within the rails.
