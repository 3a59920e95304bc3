# Setup slack at the slow corner

## Seen

Every run of the stock flow on the sequencer with a busy flag and a two-bit phase counter ended
with a worst setup slack of -0.41 ns at the slow corner (ss_n40C_1v60 with the 5 % derate), and
the row flow_setup was missed. Routing, DRC and hold were clean. The recorded run missed at six
endpoints: `write_data` -0.41 ns, `isolate_off_rise` -0.34 ns, `reading` -0.33 ns,
`amplifier_fall` -0.32 ns, PA_EN -0.09 ns and `offset_held_rise` -0.04 ns. A later run of the same
RTL gave -0.3963 ns, again worst at `write_data`, with PA_EN at -0.37 ns behind two buffers that
the placer put on the shared flop's net.

## Cause

At ss_n40C_1v60 a dfrtp_1 takes 0.85 ns from clock to Q and needs up to 0.36 ns of setup, so a
full-cycle path leaves about 1.2 ns for logic. The path from `busy` through the request decode
(a21boi, or2) to the select of the DIN mux ahead of `write_data` took 1.7 ns. Every request decode
first formed `ready` from `busy` and the phase, and only then the start.

Yosys merged `busy` and `amplifier_rise`, since both took `busy_next`. The merged flop drove the
decode, the output gate of PA_EN and the falling-edge copy `amplifier_fall`. The placer buffered
that net, and the half-cycle path to `amplifier_fall` then took 1.73 ns against 1.41 ns. The
synthesis check sees a direct connection from a rising-edge flop, which held in the netlist but not
after buffering. In the flow a half-cycle path from a dfrtp_1 that drives nothing but its copy
and its output gate has only 0.01 to 0.08 ns to spare, and dfrtp_1 is the fastest dfrtp of the kit
at such a load.

## Tried

Each figure is the worst setup slack at the slow corner from `bash scripts/flow_sequencer.sh`,
unless it says otherwise.

| Attempt | Worst setup slack |
|---|---|
| Any drive strength (`MATCH_CELL_FOOTPRINT = 0`), which resized 14 cells | -0.44 ns after the tree |
| Each size of the or2 on the worst path (0, 1, 2, 4) and of the mux (1, 2, 4, 8), one at a time, in an OpenROAD session on the design after the tree with placement parasitics | -0.35 to -0.65 ns |
| The flow's own synthesis from the RTL (slang, its ABC speed script with the clock period) | -0.45 ns |
| `(* keep *)` on `amplifier_rise` in a scratch copy of the RTL, where yosys still merged the flops | -0.41 ns |
| A registered `ready` in a scratch copy of the RTL, worst from READ through an or3b_1 of 1.17 ns | -0.73 ns |
| One-hot phase register and lock flop, a rising-edge flop of its own ahead of each half-cycle copy, and every flop marked keep in the synthesis script | -0.60 ns |
| The same, with ABC mapping against the ss_n40C_1v60 Liberty, or with a delay target (`-D`) | the same netlist, -0.76 ns in OpenSTA on the gate netlist with an ideal clock |
| The same, with ABC kept off or3, or4, nor3, nor4 and mux2 | -0.03 ns in OpenSTA on the gate netlist with an ideal clock and the requests 0.4 ns late for the port buffers, on the half-cycle paths of the isolation and offset flops, which also fed their own hold terms |
| As the fix below, with a second rising-edge flop for each copy, so that one drives the copy and the other the output gate | 0.0283 ns, but hold fell to 0.0850 ns at the slow corner and 0.0967 ns at the fast one |

In the -0.60 ns run the worst path ran from the lock flop through an or3b_1 (1.12 ns with a fanout
of four) and a mux2 (0.75 ns) into `write_data`. ABC maps against the tt Liberty, where these cells
are not much slower than the others, and neither the ss view nor a delay target changed its choice.
The flow's repair buffered the or3b_1's net instead of replacing it.

## Fix

The state is now a one-hot phase register of three flops, a lock flop that is high in phases 0 to
2, and a read flag that holds the type of the last operation. Each request decode starts from the
lock flop and the ports, so no decode waits for `ready`. `isolate_off_rise` repeats the read flag,
`offset_held_rise` takes the read flag outside a start (`reading && !start`), and
`wordline_lead_rise` and `wordline_rise` repeat phase[1] and phase[2]. Each rising-edge flop ahead
of a half-cycle copy then drives only the copy and its output gate, and none of them feeds its
own D. The output gates, the copies and the reset levels are unchanged. `scripts/synth_sequencer.tcl` marks every flop cell keep after `proc`, so opt_merge leaves
the repeated flops alone, and keeps or3, or4, nor3, nor4 and mux2 out of ABC's mapping. The keep
must go on the cells, since yosys still merged two flops whose wires alone were marked, and the
script calls the pass as `yosys proc` because `proc` alone is Tcl's own command.

The flow now ends with a worst setup slack of 0.0113 ns at the slow corner and 0.9266 ns at the
fast one, and a worst hold slack of 0.2088 ns, with no violation. The worst full-cycle path, from
WRITE to `offset_held_rise`, has 0.10 ns to spare. The worst endpoint is the half-cycle path from
`write_rise` to `write_fall`, a dfrtp_1 driving only its copy and the OR of WE, so the 0.0113 ns
is set by the kit's flops and the clock tree, not by the decode.
