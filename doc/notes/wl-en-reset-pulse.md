# WL_EN pulse under reset

## Seen

WL_EN was formed as the wordline flop (high from 2.0 T to 3.0 T) AND NOT its own falling-edge copy (high from 2.5 T to 3.5 T). Between 2.5 T and 3.0 T both flops are set and WL_EN is low. If RST_N is asserted then and the copy clears first, WL_EN goes high until the wordline flop clears too, and a cell of the selected row is opened for that time.

The `logic` bench showed it on the gate netlist of that design. With the reset of the rising-edge flops 30 ps behind that of the falling-edge flops, WL_EN changed twice between two samples after reset in the half cycle from 2.5 T to 3.0 T, in all four directed cases (read or write, alone or followed) and after seven of the random resets, 11 failures in all. The RTL run, the gate run without skew and the run with the falling-edge flops late gave no failure.

## Cause

Reset reaches every flop from the same net but clears them in no fixed order. In the tt Liberty the clear arcs of dfrtn_1 and dfrtp_1 are the same, so the order follows the loads and the wiring of the reset net. The wordline flop drove the gate's B_N input and the copy's D (3.46 fF of pin capacitance), and the copy drove only the gate's A input (2.37 fF). By the Liberty the copy cleared first, by 9 to 14 ps over the range of reset slews in its table, before any wiring. An AND NOT gate is not monotonic in its inputs, so one order of clearing passes through the active level. Whether a pulse this short reaches WL_EN through the nor2b_1 and the buf_4 was not simulated on transistors.

## Fix

A lead flop, high from 1.0 T to 2.0 T, was added with its own falling-edge copy (high from 1.5 T to 2.5 T). WL_EN is now the AND of the wordline flop and the lead flop's copy, which gives the same window from 2.0 T to 2.5 T. Both inputs of the AND reset to 0, so WL_EN can only fall as they clear, in either order. The two inputs still change at different edges, and the copy still takes its D straight from a rising-edge flop. The synthesised netlist grew from 53 to 58 cells and now uses and2_0, and3_1, clkinv_1 and nand3b_1 in place of and3b_1, and4b_1, nor3b_1 and nor4bb_1.

WL_EN now comes from an and2_0 where it came from a nor2b_1, and its window grew at both ends. It rises 34 ps sooner and falls 42 ps later at tt, and 62 ps sooner and 87 ps later at ss_cold. In a design-time ngspice run with 5 fF on each output, WL_EN was high for 1.32 ns at tt and 1.42 ns at ss_cold, against 1.25 ns and 1.27 ns for the earlier netlist in the same run. The `function` bench still wrote and read back every word at tt and at ss_cold.

The `logic` bench passes on the new design in all six runs. The reset sweep in every half cycle and the two skewed gate runs stay in the bench, so the case is checked on every run.
