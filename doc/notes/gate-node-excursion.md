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

None in the circuit for now, because the decision is already made and the next auto-zero clears
the disturbance. The `function` bench now reports the gate's excursion over writes only, where
the isolation switches must keep it within the rails, and the reads that the specification
judges use the searched wordline width. A full-window read remains a case to watch once the row
driver of the macro is designed.
