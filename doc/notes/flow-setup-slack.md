# Setup slack at the slow corner

## Seen

Every run of the flow on the present RTL ends with a worst setup slack of -0.41 ns at the slow
corner (ss_n40C_1v60 with the 5 % derate), and six endpoints miss: `write_data` -0.41 ns,
`isolate_off_rise` -0.34 ns, `reading` -0.33 ns, `amplifier_fall` -0.32 ns, PA_EN -0.09 ns and
`offset_held_rise` -0.04 ns. Routing, DRC and hold are clean. The row flow_setup is therefore
missed.

## Cause

At ss_n40C_1v60 a dfrtp_1 takes 0.85 ns from clock to Q and needs 0.36 ns of setup, so a
full-cycle path leaves about 1.2 ns for logic, and the path from `busy` through the request
decode (a21boi, or2) to the select of the DIN mux ahead of `write_data` takes 1.7 ns.

Yosys merges `busy` and `amplifier_rise`, since both take `busy_next`. The merged flop drives the
decode, the output gate of PA_EN and the falling-edge copy `amplifier_fall`. The placer buffers
that net, and the half-cycle path to `amplifier_fall` then takes 1.73 ns against 1.41 ns. The
synthesis check sees a direct connection from a rising-edge flop, which holds in the netlist but
not after buffering.

## Tried

- Any drive strength (`MATCH_CELL_FOOTPRINT = 0`): the repair resized 14 cells and left the worst
  slack at -0.44 ns after the tree. In a separate OpenROAD session on the design after the tree,
  with placement parasitics, each size of the or2 on the worst path (0, 1, 2, 4) and of the mux
  (1, 2, 4, 8), one at a time, left a worst slack between -0.35 and -0.65 ns.
- The flow's own synthesis from the RTL (slang, its ABC speed script with the clock period):
  -0.45 ns.
- `(* keep *)` on `amplifier_rise` in a scratch copy of the RTL: yosys still merged the flops, and
  the slack stayed at -0.41 ns.
- A registered `ready` in a scratch copy of the RTL: -0.73 ns, with the worst path now from READ,
  0.5 ns after the clock, through an or3b_1 of 1.17 ns.

## Fix

Not done here. The RTL needs a shallower request decode at 400 MHz at the slow corner, and a
rising-edge flop of its own for each half-cycle copy, one that synthesis does not merge with the
state. The flow takes whatever RTL is in the tree, so the same command shows the effect of such a
change.
