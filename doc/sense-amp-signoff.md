# Sense amplifier sign-off

The sense amplifier is signed off as one drawn cell, `sense_amp`, holding the preamplifier, both
VPP storage capacitors as black boxes, the StrongARM latch and the set-reset latch.
`signoff/sense_amp.toml` is of kind analog and includes the locked rows of
`signoff/sense_amp.limits.toml`: `sense_delay` on the bench `sense` and `storage_capacitance` on
the command bench `capacitor`. Both rows hold at the five locked corners.

## Configuration

| Cell | Layout | Schematic | Why it is listed |
|---|---|---|---|
| sense_amp | `build/layout/sense_amp.gds`, from `layout/sense_amp.py` | `spice/sense_amp.spice` | the cell that is drawn and judged |
| preamp, strongarm, srlatch | none | `spice/{cell}.spice` | `spice/sense_amp.spice` includes none of its parts, so signoff takes them from these entries |
| vppcap | none | `spice/vppcap.spice`, pins only | each capacitor is a black box in LVS |

The parts must be listed. Without them every run stops with "the schematic of sense_amp has no
.subckt preamp". They carry `layout = ""`, and signoff prints them as "not laid out, so not
checked". The bench's own precharge is taken in by `.include spice/precharge.spice` in the deck
and is not listed, so that it is not counted as a part of the cell.

The schematics of the parts hold no estimated wire capacitors, because LVS flattens the parts into
the cell and refuses every ideal element. LVS drops the four input-pair dummies as shorted devices
and merges the split fingers, and Netgen then reports 57 devices on 29 nets in each netlist (the run of doc/layout.md).

## Netlist seen by the benches

The command bench reads `$SIGNOFF_NETLIST`, and the deck is simulated with the same cells: Magic's
flat extraction, one `.subckt sense_amp` with the schematic's port order, each device as an `X`
line with its sizes, and every coupling as a line such as `Cw6 capp inp 8.77497e-14` (farads, no
suffix). Nets keep their schematic names, and an inner net of a part is written as in
`xlatch_drainp`. A comb that is cut off from its pin would sit on a net of Magic's own name, such
as `net_3_0_3_m2`, with a line `Rfloat0 net_3_0_3_m2 0 1e15`.

## Decision delay bench

`benches/sense.sp` holds the sense amplifier alone. Each sense bitline carries 22.2 fF, which is
what `scripts/bitline_load.py` measures from SBL through the extracted mux into the extracted column without the precharge, and a
precharge instance on the pair. DOUT drives a sky130_fd_sc_hd__dfxtp_1. PA_EN, ISOLATE, PRE_N, AZ
and SAE come through kit inverters with 50 ps source edges, in the read sequence with T = 2.5 ns,
starting from the idle state after a write (PA_EN high, AZ closed). EQ is high until 2.0 T and
low from there, as the sequencer drives it.

A 5 fF injection capacitor, part of the 22.2 fF, pulls one bitline down by a voltage step at the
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

The figures below are from `signoff run signoff/sense_amp.toml` as `.ci/run` ran it on a clean
clone of ec462d5, on the extracted cell with the preamplifier widened by half for the drawn column
(doc/notes/offset-margin.md), the output equalizer of `doc/notes/idle-and-reset.md` and the
plate clamps and StrongARM sizes of doc/notes/full-swing-recovery.md. The run ended in SIGNOFF
PASS, with DRC clean in KLayout and Magic, LVS matched, pex done and the LEF view checked. The
extraction loads each StrongARM output with about 14 fF of wiring.

| Corner | delay_ns |
|---|---|
| tt | 0.461 |
| ss_cold | 0.991 |
| ff_hot | 0.313 |
| sf_cold | 0.772 |
| fs_hot | 0.613 |

## Storage capacitance bench

LVS passes even when a comb is cut off from its pin, so the row `storage_capacitance` is the only
check of the capacitors' wiring. `scripts/storage_capacitance.py` flattens the cell from the
netlist, sums every capacitor between `capp` and `inp` and between `capn` and `inn`, in either
order and with SPICE scale suffixes, and prints `capp_inp_ff`, `capn_inn_ff` and the smaller as
`smaller_ff`. It exits non-zero with an error when the netlist is missing or unreadable, when the
cell is absent, when a value can't be parsed, or when no capacitor joins a pair.

On the extracted cell the script prints 150.95 fF for both pairs. With the pins-only vppcap the
schematic holds no capacitor between the plates, so on the schematic the script fails with "no
capacitor between capp and inp". No corner changes the capacitance, so the bench has
`no_corners`. signoff still runs it at each corner and notes it as a command that simulates no
corner.

`tests/test_storage_capacitance.py` checks the script on the netlists in
`tests/cases/storage_capacitance/`.

## Whole path on the extracted cell

In `signoff/bamvel.toml`, `sense_amp` has its layout and `parasitics = "c"`, as the mux has.
signoff then extracts the cell, matches it against `spice/sense_amp.spice` with the parts listed
in `[library]`, and puts the extracted `sense_amp` in place of the schematic that the decks
include, so its parts are not used there. The parts stay listed for the `stability` bench, which
breaks the auto-zero loop and so instantiates `preamp`, `strongarm` and `srlatch` directly. Its
command, `scripts/stability_bench.py`, reads every capacitor of the extracted cell from
`$SIGNOFF_NETLIST` at each run, Cs included, and places it in the broken loop
(doc/notes/stability-extracted-wiring.md). `signoff/targets/crossings.toml` lists the drawn cells in the same way.

The whole path's figures with every analog block extracted are in the results table of the README,
with the run that made them.
