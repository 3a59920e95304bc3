# Sequencer flow

The sequencer is placed and routed by the kit's stock OpenROAD flow, OpenROAD-flow-scripts under
`$FLOW_HOME` with its sky130hd platform. The flow starts from the gate netlist that
`scripts/synth_sequencer.tcl` makes from `rtl/sequencer.sv`, so it places the same gates that the
whole-path benches simulate, and the synthesis script has already checked that every falling-edge
flop takes its D straight from a rising-edge flop. The flow runs floorplan, placement, clock tree,
routing and its final report, streams the GDS, and runs its own KLayout DRC on it. The `flow`
bench of `signoff/bamvel.toml` runs the whole script and holds its figures to the rows
flow_violations, flow_setup and flow_hold.

## Running the flow

You run the flow from the project root with

    bash scripts/flow_sequencer.sh

or through the sign-off tool with

    signoff sim signoff/bamvel.toml flow --corner tt -j 1 --out build/runs/flow.flow

The bench has no corners of its own, because the flow reads the slow and fast Liberty itself, and
signoff runs it once under the name tt. The script rebuilds the gate netlist if the RTL has
changed, empties its work folder, runs the flow with two threads, and prints the figures. The work
folder is `build/flow`, or `flow` inside `$SIGNOFF_DIR` when signoff runs the script, so a bench run
never overwrites a run of your own. You can set `FLOW_WORK` to put it elsewhere. Every output lies
in the work folder, in the flow's own folders `logs`, `reports` and `results`, each with the
subfolder `sky130hd/sequencer/base`, and `flow.log` holds the whole output of make. The script
stops with an error, and prints no figure, as soon as a step of the flow fails.

The flow's `make lvs` fails as installed, so the script does not run it, and the routed layout has
no LVS.

| File | Contents |
|---|---|
| `flow/config.mk` | the flow's design configuration |
| `flow/sequencer.sdc` | clock, derates, port budgets and reset constraints |
| `flow/post_cts.tcl` | timing repair after the clock tree, with the SDC read again |
| `flow/corner_slack.tcl` | slack of each path group at each corner, written after the final report |
| `scripts/flow_sequencer.sh` | synthesis, the flow, its DRC and the figures |
| `scripts/flow_figures.py` | reads the figures from the flow's reports |
| `tests/test_flow_figures.py` | tests of the reader on report excerpts in `tests/fixtures/flow/` and edited copies in `tests/cases/flow/` |

## Settings

| Setting | Value |
|---|---|
| Clock | CLK, 2.5 ns (400 MHz), propagated after the tree |
| Slow corner | `sky130_fd_sc_hd__ss_n40C_1v60.lib`, setup |
| Fast corner | `sky130_fd_sc_hd__ff_n40C_1v95.lib`, hold |
| Derate | 0.95 early and 1.05 late on every cell and net, set in the SDC |
| Hold margin | 0.1 ns (`HOLD_SLACK_MARGIN`) |
| Repair after the tree | `SKIP_CTS_REPAIR_TIMING = 1`, then `POST_CTS_TCL` sets `::clock_tree_built`, reads the SDC again, repairs timing and legalises |
| Drive strengths | any (`MATCH_CELL_FOOTPRINT = 0`, set with `override`) |
| Floorplan | 30 % core utilization, placement density 0.6 |
| Port drivers | buf_4 on CLK, buf_2 on RST_N, READ, WRITE and DIN, as in the testbenches |
| Requests | READ, WRITE and DIN at most 0.5 ns and at least 0.05 ns after the mean clock arrival at the registers |
| Outputs | 30 fF each, settled within 2.5 ns of the launching edge at CLK, clock tree included |
| RST_N | at most 2.5 ns to the synchroniser, without clock latency, and no hold check |

The specification's range is 1.62 to 1.98 V and -40 to 105 C, and the kit's nearest Liberty
views are at 1.60 V and 1.95 V. On the routed layout of an early run, timed once in OpenSTA with
each view alone, the worst setup slack was -0.55 ns with the cold ss view and -0.47 ns with the
hot one, and the worst hold slack 0.21 ns with the cold ff view and 0.22 ns with the hot one, so
the cold views stand for the slow and fast corners.

The falling-edge flops are clocked by the falling edge of the same clock, so the flow times each
half-cycle path from a rising-edge flop to its falling-edge copy in 1.25 ns, and each output
launched at a falling edge from that edge. The outputs drive device gates rather than registers,
so they have no capture edge. The SDC bounds each of them to one period after its launching edge,
and the order of the phases rests on the outputs' matched paths, which the whole-path benches
simulate in transistors. The request budgets count from the mean clock arrival at the registers
through `at_mean_arrival` of `/opt/signoff/sdc.tcl`, which gives plain `-clock clk` before the
tree exists. Because RST_N and the outputs are bounded by `set_max_delay` instead, the flow's
floorplan check reports one input without an input delay and nine outputs without an output
delay.

## Figures

| Figure | Read from |
|---|---|
| `route_drc` | `detailedroute__route__drc_errors` in `logs/.../5_2_route.json` |
| `antenna` | `detailedroute__antenna__violating__nets` in the same file |
| `klayout_drc` | markers in `reports/.../6_drc.lyrdb`, the flow's KLayout DRC of `6_final.gds` |
| `electrical` | max slew, capacitance and fanout violations in `logs/.../6_report.json` |
| `violations` | the sum of the four above |
| `setup_slack_slow_ns` and the other three corner figures | the smallest slack over the path groups in `reports/.../6_corner_slack.rpt` |
| `setup_slack_ns`, `hold_slack_ns` | the smaller of the two corners |

The reader fails on a missing report, an unparsed line, a missing or non-numeric metric, a check
or corner missing from the slack report, an unexpected corner, an error count above zero in the
routing or final step, and a DRC database of another top cell. The worst slack of each check must
also agree within 1 ps with the flow's own worst slack in `6_report.json`. The test inputs `route.json`,
`final.json`, `corner_slack.rpt` and `drc.lyrdb` in `tests/fixtures/flow/` are excerpts of an earlier
run, on the sequencer with a busy flag and a two-bit counter, which missed setup by 0.4085 ns
(`doc/notes/flow-setup-slack.md`). The cases in `tests/cases/flow/` are edited copies of them.

## Results

The figures come from the `flow` row of `signoff run signoff/bamvel.toml` in `.ci/run` on a clean
clone of ec462d5, on the RTL with PA_EN tied high and the ISOLATE and AZ timing of
doc/notes/full-swing-recovery.md. To run the flow alone:

    signoff sim signoff/bamvel.toml flow --corner tt -j 1

| Row | Limit | Result |
|---|---|---|
| flow_violations | at most 0 | 0 |
| flow_setup | at least 0 ns | 0.0370 ns at the slow corner |
| flow_hold | at least 0 ns | 0.2107 ns at the fast corner |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow, ss_n40C_1v60 | 0.0370 | 0.6656 |
| fast, ff_n40C_1v95 | 0.9358 | 0.2107 |

The rest of this section describes an earlier RTL, before PA_EN was tied high, when it still came
from a flop (setup 0.0265 ns, hold 0.2076 ns), and before the ISOLATE and AZ timing of
doc/notes/full-swing-recovery.md, so some of its flop names are gone. Its endpoints were not reported again for the run above.

The routed block is 51.7 um square with 96 cells apart from fill, 42 % of the core. The detailed
router cleared the seven violations of its first pass in two more iterations, and the KLayout DRC,
the antenna check and the electrical checks found none. The worst hold path is the synchroniser,
from `reset_meta_n` to `reset_n`.

The half-cycle paths set the worst setup slack. Each runs from a dfrtp_1 that drives its
falling-edge copy and at most one output gate. At ss_n40C_1v60 such a flop takes 0.81 to 0.84 ns
from clock to Q where the dfrtn_1 needs 0.45 to 0.46 ns of setup, so these paths keep only 0.03 to
0.06 ns, and what is left depends on how much of the clock tree the two flops share. The
full-cycle paths keep 0.18 ns or more, and every output settles at least 0.15 ns inside its bound.
The endpoints below were reported at the slow corner in an OpenROAD session, not kept in the
project, on `6_final.odb` and `6_final.spef` of the signoff run, and its worst slack agreed with
the flow's.

| Endpoint at the slow corner | Path | Slack (ns) |
|---|---|---|
| `write_fall` | half cycle from `write_rise` | 0.03 |
| `sense_fall` | half cycle | 0.03 |
| `offset_held_fall`, `isolate_off_fall` | half cycle | 0.04 |
| `wordline_lead_fall` | half cycle | 0.06 |
| ISOLATE | output bound | 0.15 |
| WL_EN | output bound | 0.18 |
| `locked` | from `locked` through the request decode | 0.18 |
| `write_data` | from WRITE through the request decode | 0.20 |
| `reading`, `isolate_off_rise`, `phase[0]` | from READ or `locked` through the request decode | 0.21 |
| `offset_held_rise` | from WRITE through the back-to-back read decode | 0.37 |
| `sense_rise`, `equalize_off`, `write_rise` | from `reading` or `phase[0]` | 0.64 to 0.72 |

Against the run before AZ was held open through back-to-back reads
(`/tmp/runs/logic2/flow`), the worst setup slack fell from 0.0337 ns to 0.0265 ns and the worst
hold slack from 0.2088 ns to 0.2076 ns. The worst endpoint is still `write_fall`. The worst
full-cycle path moved from READ into `reading` (0.21 ns) to the loop from `locked` back to its
own D through an inverter, a nand3b and an o211ai (0.18 ns). The lock flop now drives seven gate
inputs, against five before, because ABC mapped the decode afresh with the back-to-back read term
in it.

With EQ added and the ISOLATE gate still on `isolate_off_rise`, the flow missed setup by 0.0051 ns
at `isolate_off_fall`. The ISOLATE gate now takes `reading`, so `isolate_off_rise` drives its copy
alone (`doc/notes/flow-half-cycle-slack.md`).

The sequencer with a busy flag and a two-bit counter missed setup by 0.41 ns in this flow, and
`doc/notes/flow-setup-slack.md` records that miss, what was tried and the change that closed it.
