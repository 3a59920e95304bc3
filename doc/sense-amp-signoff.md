# Sense amplifier sign-off

The sense amplifier is signed off as one drawn cell, `sense_amp`, holding the preamplifier, both
VPP storage capacitors as black boxes, the StrongARM latch and the set-reset latch.
`signoff/sense_amp.toml` is of kind analog and includes the locked rows of
`signoff/sense_amp.limits.toml`: `sense_delay` on the bench `sense` and `storage_capacitance` on
the command bench `capacitor`. Both rows hold at the five locked corners.

## Configuration

| Cell | Schematic | Why it is listed |
|---|---|---|
| sense_amp | `spice/sense_amp.spice` | the cell that is drawn and judged, `layout = ""` until it is drawn |
| preamp, vppcap, strongarm, srlatch | `spice/{cell}.spice` | `spice/sense_amp.spice` includes none of its parts, so signoff takes them from these entries |

The parts must be listed. Without them every run stops with "the schematic of sense_amp has no
.subckt preamp". They carry `layout = ""` as well, and signoff neither asks for their layouts nor
counts them as undrawn cells: while `sense_amp` has no layout, only `sense_amp` is reported as not
drawn, and once it has one, the parts are printed as "not laid out, so not checked". The bench's
own precharge is taken in by `.include spice/precharge.spice` in the deck and is not listed, so
that it is not counted as a part of the cell.

Until the cell is drawn, both rows fail with "sense_amp has no layout yet" and carry the item
`ROW/schematic`, which holds the schematic to the row. With the two rows `sense_amp:spec:sense_delay`
and `sense_amp:spec:storage_capacitance` in `signoff/pending`, the run ends in SIGNOFF OPEN.

When the cell is drawn, its configuration changes in three places. Give `sense_amp` its `layout`.
Point the `vppcap` entry at a schematic with the pins only (`.subckt vppcap A B VSS` and `.ends`),
because LVS sees each capacitor as a black box. Remove the estimated wire capacitors from the
schematics of the parts, because LVS flattens the parts into the cell and refuses every ideal
element (a trial run with a stand-in layout listed `xpreamp/cinp`, `xpreamp/cinn` and 14 more).

## Netlist seen by the benches

The command bench reads `$SIGNOFF_NETLIST`, and the deck is simulated with the same cells.

| State of sense_amp | `$SIGNOFF_NETLIST` holds |
|---|---|
| `layout = ""` | the schematic, hierarchical: the subcircuits preamp, vppcap, strongarm and srlatch, then sense_amp, with comments dropped |
| drawn | Magic's flat extraction: one `.subckt sense_amp` with the schematic's port order, each device as an `X` line with its sizes, and every coupling as a line such as `Cw6 B mid 1.71596e-14` (farads, no suffix) |

In the extraction, nets keep their schematic names, and an inner net of a part is written as in
`x1_n`. A comb that is cut off from its pin sits on a net of Magic's own name, such as
`net_3_0_3_m2`, with a line `Rfloat0 net_3_0_3_m2 0 1e15`. These facts come from a scratch cell
with a kit inverter and a met2 and met3 finger capacitor, run through `signoff extract` and
`signoff sim`, and not kept in the project.

## Decision delay bench

`benches/sense.sp` holds the sense amplifier alone. Each sense bitline carries 22.5 fF, which is
what `scripts/bitline_load.py` measures from SBL through the mux without the precharge, and a
precharge instance on the pair. DOUT drives a sky130_fd_sc_hd__dfxtp_1. PA_EN, ISOLATE, PRE_N, AZ
and SAE come through kit inverters with 50 ps source edges, in the read sequence with T = 2.5 ns,
starting from a write's control state.

A 5 fF injection capacitor, part of the 22.5 fF, pulls one bitline down by a voltage step at the
wordline time. The deck searches the step for each polarity until the split at SAE is the row's
`swing` within 1 mV, and fails when it is not within 2 mV after six runs. The split is the change
of the differential from the step to SAE's 50 % point, so what the precharge release leaves on
the lines is not counted. DOUT starts opposite to the expected value, so every read must move it.

| Figure | Meaning |
|---|---|
| `split_mv` | split reached for each polarity, SBL above SBLB first |
| `delay_one_ns`, `delay_zero_ns` | SAE at 50 % to DOUT at 50 %, DOUT rising and falling |
| `delay_ns` | the worse of the two, printed only when both decisions are right |

A wrong or missing decision prints an error line and no `delay_ns`. The deck probes only `sbl`,
`sblb`, `sae` and `dout`, which are nets of the testbench, so it runs unchanged on the extraction.

The figures below are from `signoff run signoff/sense_amp.toml -j 2`, on the schematic.

| Corner | split (mV) | DOUT rising (ns) | DOUT falling (ns) | delay_ns |
|---|---|---|---|---|
| tt | 60.03 | 0.239 | 0.282 | 0.282 |
| ss_cold | 60.04 | 0.537 | 0.600 | 0.600 |
| ff_hot | 60.06 | 0.178 | 0.211 | 0.211 |
| sf_cold | 60.01 | 0.407 | 0.449 | 0.449 |
| fs_hot | 60.06 | 0.304 | 0.377 | 0.377 |

## Storage capacitance bench

LVS passes even when a comb is cut off from its pin, so the row `storage_capacitance` is the only
check of the capacitors' wiring. `scripts/storage_capacitance.py` flattens the cell from the
netlist, sums every capacitor between `capp` and `inp` and between `capn` and `inn`, in either
order and with SPICE scale suffixes, and prints `capp_inp_ff`, `capn_inn_ff` and the smaller as
`smaller_ff`. It exits non-zero with an error when the netlist is missing or unreadable, when the
cell is absent, when a value can't be parsed, or when no capacitor joins a pair.

On the schematic the script reads through each vppcap instance and finds the coupling capacitor
of the estimate in `spice/vppcap.spice`, so it prints 79.91 fF, which signoff reports as a
schematic figure. This is the netlist's own content and not an extracted value. With the
pins-only vppcap the schematic holds no capacitor between the plates, and the script fails with
"no capacitor between capp and inp". No corner changes the capacitance, so the bench has
`no_corners`. signoff still runs it at each corner and notes it as a command that simulates no
corner.

`tests/test_storage_capacitance.py` checks the script on the netlists in
`tests/cases/storage_capacitance/`.
