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
changed, empties `build/flow`, runs the flow with two threads, and prints the figures. Every output
lies in `build/flow`, in the flow's own folders `logs`, `reports` and `results`, each with the
subfolder `sky130hd/sequencer/base`, and `build/flow/flow.log` holds the whole output of make. The
script stops with an error, and prints no figure, as soon as a step of the flow fails.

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
floorplan check reports one input without an input delay and eight outputs without an output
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

The figures come from `bash scripts/flow_sequencer.sh` on the RTL of this branch, and
`signoff sim signoff/bamvel.toml flow --corner tt -j 1 --out build/runs/timing.flow` printed the
same figures. The flow took 71 s on two threads. Three runs of the script and the bench's run, all
on the same netlist, gave the same figures.

| Row | Limit | Result |
|---|---|---|
| flow_violations | at most 0 | 0 |
| flow_setup | at least 0 ns | 0.0113 ns at the slow corner |
| flow_hold | at least 0 ns | 0.2088 ns at the fast corner |

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow, ss_n40C_1v60 | 0.0113 | 0.5534 |
| fast, ff_n40C_1v95 | 0.9266 | 0.2088 |

The routed block is 51.1 um square with 96 cells apart from fill, 41 % of the core. The detailed
router ended with no violation after its first iteration, and the KLayout DRC, the antenna check
and the electrical checks found none.

The half-cycle paths set the worst setup slack. Each runs from a dfrtp_1 that drives only its
falling-edge copy and one output gate, and at ss_n40C_1v60 such a flop takes about 0.84 ns from
clock to Q where the dfrtn_1 needs 0.46 ns of setup, so these paths keep only 0.01 to 0.08 ns. The
full-cycle paths through the request decode keep 0.10 ns or more, and every output settles at
least 0.13 ns inside its bound.

| Endpoint at the slow corner | Path | Slack (ns) |
|---|---|---|
| `write_fall` | half cycle from `write_rise` | 0.01 |
| `offset_held_fall`, `isolate_off_fall` | half cycle | 0.02 |
| `amplifier_fall`, `sense_fall` | half cycle | 0.03 |
| `wordline_lead_fall` | half cycle | 0.08 |
| `offset_held_rise` | from WRITE through the request decode | 0.10 |
| `reading`, `isolate_off_rise` | from WRITE through the request decode | 0.11 |
| SAE | output bound | 0.13 |
| `locked`, `phase[0]`, `amplifier_rise` | request decode | 0.21 to 0.23 |
| `write_data` | request decode and DIN | 0.47 |

The sequencer with a busy flag and a two-bit counter missed setup by 0.41 ns in this flow, and
`doc/notes/flow-setup-slack.md` records that miss, what was tried and the change that closed it.
