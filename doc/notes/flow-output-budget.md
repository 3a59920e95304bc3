# Output budget of half a cycle

## Seen

The first SDC timed every output against both clock edges with an output delay of 0, so that each
output had to settle within the half cycle after its launching edge. The first runs ended with a
worst setup slack of -0.55 ns at the slow corner, on PA_EN launched at a falling edge, and the
repair buffered nets that the half-cycle flop paths share with the outputs.

## Cause

At ss_n40C_1v60 the path from a falling edge to PA_EN is a dfrtn_1 (0.73 ns from clock to Q), an
or2 (0.57 ns) and an output buffer (0.40 ns), 1.70 ns against 1.25 ns. No cell choice brings a
flop, a gate and a buffer under half a cycle at that corner.

## Fix

The outputs drive device gates, not registers, so the half-cycle budget was a choice of the first
SDC, not a requirement. `flow/sequencer.sdc` now bounds each output to one period after its
launching edge at CLK, tree included (`set_max_delay 2.5 -to [all_outputs]`). The order of the
phases rests on the outputs' matched paths, which the whole-path benches simulate in transistors
at every corner. With this bound, PA_EN still misses by 0.09 ns at the slow corner.
