# Sequencer logic

The sequencer in `rtl/sequencer.sv` makes the phases of the sense path from the 400 MHz clock (T = 2.5 ns). An operation starts at a rising edge where no operation is running and READ or WRITE, but not both, is high. It runs for exactly four cycles, so the next operation can start at 4 T. DIN is captured in WDATA at the edge that samples WRITE and is held until the next write, so DIN may change right after that edge.

## Ports

| Port | Direction | Idle level | Reset level | Description |
|---|---|---|---|---|
| CLK | input | | | 400 MHz clock |
| RST_N | input | | | reset, asserted asynchronously and released by two flops inside |
| READ, WRITE | input | | | operation request, both high is no operation |
| DIN | input | | | write data |
| PRE_N | output | low | low | bitline precharge, active low |
| ISOLATE | output | high | high | opens the isolation switches and turns on the plate keepers |
| AZ | output | high | high | offset store |
| PA_EN | output | high | high | preamplifier tail, tied high |
| EQ | output | high | high | preamplifier output equalizer |
| WL_EN | output | low | low | wordline window |
| SAE | output | low | low | sense enable |
| WE | output | low | low | write enable |
| WDATA | output | DIN of the last write | low | write data held for the write driver |

The preamplifier runs at every time, reset included, and AZ is open only while reads hold their offset, so the auto-zero loop holds the gates at V_az through writes, idle gaps of any length and reset, and a read may start at the first edge that reset allows. ISOLATE is low only from 0.5 T to 4.0 T of a read, so the plate keepers pull both storage capacitors back to VDD while the precharge restores the bitlines, whatever the read before has done to them (`doc/notes/full-swing-recovery.md`).

AZ opens at 1.5 T of a read and stays open through a run of back-to-back reads, each started at 4.0 T of the one before, so the offset stored by the first read of the run serves them all. It closes at 5.0 T of the last read of the run, which is 1.0 T into the idle cycle or the write that follows. A read after an idle cycle or a write therefore starts with AZ closed and opens it at its own 1.5 T.

EQ is low from 2.0 T to 4.0 T of every read, while the preamplifier amplifies and the latch decides, and high at every other time. The sense amplifier guards its equalizer with the inverse of AZ, so the preamplifier's outputs are shorted only where EQ is high and AZ is open. That is from 1.5 T to 2.0 T of a read that opens AZ, from 0 to 2.0 T of a read that follows another back to back, and from 4.0 T to 5.0 T of the last read of a run. The outputs of the last read are therefore shorted for a whole cycle before AZ closes, and before the next read amplifies.

## Timing

Times are from the rising edge that starts the operation.

| Output | Read | Write |
|---|---|---|
| PRE_N | high 1.0 T to 4.0 T | high 1.0 T to 4.0 T |
| PA_EN | high | high |
| AZ | low from 1.5 T, high at 5.0 T unless a read starts at 4.0 T | high |
| ISOLATE | low 0.5 T to 4.0 T | high |
| WL_EN | high 2.0 T to 2.5 T | high 2.0 T to 2.5 T |
| SAE | high 3.0 T to 4.5 T | low |
| EQ | low 2.0 T to 4.0 T | high |
| WE | low | high 1.0 T to 3.5 T |

## Structure

A one-hot phase register of three flops, a lock flop and a read flag hold the state. A start sets phase[0], which shifts on through phase[1] and phase[2]. The lock flop is high in phases 0 to 2, so a request is taken in the last cycle of an operation or when idle, and the read flag holds the type of the last operation. Every request decode starts from the lock flop and the ports, because a decode that first formed a ready signal from the state did not fit in a cycle at ss_n40C_1v60 (`doc/notes/flow-setup-slack.md`).

Every output flop is a rising-edge flop whose D is decoded from the state and the request, so each output changes at its edge with only a clock-to-Q delay. PA_EN is a tie cell through its output buffer. An output that changes at a falling edge is formed by one gate from a rising-edge flop and a falling-edge copy of a rising-edge flop. Each copy takes its D straight from its rising-edge flop, because a gate on that half-cycle path would leave no setup slack at ss_n40C_1v60. For the same reason the flop ahead of each copy drives the copy and at most one output gate, and it is a flop of its own even where it repeats a state flop. `isolate_start_rise` drives its copy alone, because the isolation path missed setup at ss_n40C_1v60 with a gate on it (`doc/notes/flow-half-cycle-slack.md`). `offset_held_rise` is high from cycle 1 of a read to the cycle after the last read of a run, which its decode finds from `reading` and `precharge_off`, so AZ does not close between back-to-back reads. AZ is low where both it and its copy are high. `equalize_off` decodes cycles 2 and 3 from `reading`, phase[1] and phase[2] rather than from the wordline and sense flops, which are ahead of half-cycle copies. The synthesis script marks every flop keep, so yosys does not merge such a flop into the state. No gate has two inputs that change at the same edge, so no output can glitch in operation.

| Flop | High |
|---|---|
| `reset_meta_n`, `reset_n` | from the first and the second rising edge after RST_N is released |
| `phase[0]`, `phase[1]`, `phase[2]` | in cycle 0, 1 or 2 of an operation |
| `locked` | in cycles 0 to 2 |
| `reading` | from the start of a read to the start of the next write |
| `isolate_start_rise` | in cycle 0 of a read |
| `isolate_read_rise` | in cycles 1 to 3 of a read |
| `precharge_off` | in cycles 1 to 3 |
| `offset_held_rise` | from cycle 1 of a read to the cycle after the last read of a run |
| `wordline_lead_rise` | in cycle 1 |
| `wordline_rise` | in cycle 2 |
| `sense_rise` | in cycle 3 of a read |
| `equalize_off` | in cycles 2 and 3 of a read |
| `write_rise` | in cycles 1 and 2 of a write |
| `write_data` | holds DIN from the start of a write |
| `*_fall` | as its rising-edge flop, half a cycle later |

| Output | Rising-edge flops | Gate |
|---|---|---|
| PRE_N | one, holding the level | none |
| PA_EN | none, a tie cell | none |
| ISOLATE | `isolate_start_rise` and `isolate_read_rise`, both holding the inverted level | NOR of `isolate_read_rise` and the copy of `isolate_start_rise` |
| AZ | one, holding the inverted level | NAND of the flop and its copy |
| EQ | `equalize_off`, holding the inverted level | inverter |
| SAE, WE | one, holding the level | OR of the flop and its copy |
| WL_EN | a lead flop high from 1.0 T to 2.0 T, and a wordline flop high from 2.0 T to 3.0 T | AND of the wordline flop and the lead flop's copy |

Every flop resets to 0, so ISOLATE, AZ and EQ, which are high under reset, are held inverted. A flop with an asynchronous set would be mapped with inverters around a resetting flop, and the inverter would land on the half-cycle path.

Reset clears the flops in no fixed order. The kit's two flops clear equally fast, so the order follows each flop's load and the wiring of the reset net. Every gate therefore moves its output only towards its reset level as its inputs clear, so a NAND, a NOR or an inverter can only rise and an OR or an AND can only fall. The wordline flop AND NOT its own copy would break this rule, because it pulses when RST_N clears the copy first between 2.5 T and 3.0 T (`doc/notes/wl-en-reset-pulse.md`).

## Building the SPICE netlist

You build the gate netlist and its SPICE subcircuit from the project root:

```
mkdir -p build/sequencer
TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl
python3 scripts/netlist_to_spice.py build/sequencer/sequencer.v --top sequencer \
    --output build/sequencer/sequencer.spice --cells build/sequencer/cells.txt
```

Set TMPDIR to a short path, because ABC hangs with a long one when TERM is unset. The synthesis maps to sky130_fd_sc_hd with the tt Liberty, keeps the lpflow and probe cells out, and drives every output through a buf_4, since the outputs reach device gates in the sense path. It keeps the or3, or4, nor3, nor4 and mux2 cells out of the logic as well, because they are the slowest cells at ss_n40C_1v60. It stops with an error if a falling-edge flop takes its D from anything but a rising-edge flop, and if any cell is not the kit's.

The converter writes `.subckt sequencer CLK RST_N READ WRITE DIN PRE_N ISOLATE AZ PA_EN EQ WL_EN SAE WE WDATA VDD VSS`, with the pin order of each cell taken from the kit's cell SPICE. VPWR and VPB go to VDD, and VGND and VNB go to VSS. It stops on a cell that the kit lacks, a netlist it can't read, a constant or an assignment (run hilomap and insbuf first) and an input left open. `build/sequencer/cells.txt` lists the kit cells used, one a line below its header, and each of them must be listed as a `[[cell]]` with `schematic = ""` in a configuration that simulates the sequencer.

List the sequencer as a `[[cell]]` with `schematic = "build/sequencer/sequencer.spice"`, or include that file from the deck. signoff then finds the kit cells inside it. With the `netlist` key instead, signoff includes the file as it is and leaves the kit cells inside it out of the run, so ngspice stops on an unknown subcircuit.

## Self-checking bench

The sequencer's own bench and reset test run in Icarus. You run both from the project root:

```
make logic
```

`signoff run signoff/bamvel.toml` runs the same through the command bench `logic`, whose figure `failures` is held to the row logic. Both call `scripts/logic_bench.py`, which compiles the benches in `tests/logic/`, runs them and reads their output. A bench that doesn't compile or finish, a missing summary and any line that the script can't read stop it with an error, and no figure is printed then.

The bench `sequencer_tb.sv` drives the sequencer and a reference model of the timing table (`sequencer_model.sv`) from the same inputs. It compares every output with the model 0.25 ns after every clock edge, and it counts every change of every output between two samples, so a pulse between samples fails too. Its stimulus covers the following cases:

- reads and writes with idle cycles between them,
- an idle gap of one cycle and of 12 cycles after a read and after a write, each followed by a read and by a write,
- back-to-back operations in every order, and READ or WRITE held high for several operations,
- a read followed by a read and by a write, back to back, after one idle cycle and after 12, and a run of back-to-back reads,
- runs of 2, 3 and 5 back-to-back reads, each followed by a write back to back, by one idle cycle and by 12 before a read or a write,
- runs of 2, 3 and 5 reads back to back after a write, after one idle cycle following a write and after 12,
- READ and WRITE high together, which starts no operation,
- requests during an operation, which must be ignored,
- DIN moving right after the write edge,
- reset asserted in every half cycle of a read and of a write, alone or followed by another operation, with a read requested across the release so that the first operation after reset must start at the third rising edge,
- reset asserted in every half cycle from the start of a read to 4.5 T of a read or a write that follows it back to back,
- reset asserted in every half cycle from the start of a run of one, two or three back-to-back reads to 4.5 T of a read one idle cycle after the run, with the run followed by that read, by a write back to back or by nothing,
- reset asserted in a long idle gap and released with no request, and reset released into a write,
- 3000 random draws from a fixed seed, each a request for one cycle or a reset held for one to three cycles.

The reset test `sequencer_reset_tb.sv` asserts reset with the clock stopped and with unknown requests, and then resets a read and a write in each of their half cycles. It resets a read followed back to back by a read or a write in every half cycle up to 4.5 T of the second. It resets a run of two or three back-to-back reads in every half cycle up to 4.5 T of a read one idle cycle after the run, with the run followed by that read, by a write back to back or by nothing. Last it resets the sequencer in a long idle gap after a read and after a write, where PA_EN is high. It fails on an unknown or floating (X or Z) output at any sample from the first reset on, and on any output away from its reset level while reset is asserted.

The script runs each of them on the RTL and on the gate netlist `build/sequencer/sequencer.v` with the kit's functional cell models (10 ps clock-to-Q, no gate delay). It runs the bench twice more on a copy of the gate netlist in which the reset of one flop bank arrives 30 ps after that of the other, once for each bank, so that reset clears the flops in both orders. Run `make sequencer` after an RTL change, because the gate runs read the built netlist.

## Results

`make logic` on the current RTL and gate netlist gave no failure in any run, and `signoff sim signoff/bamvel.toml logic --corner tt --out /tmp/runs/logic3/logic` gave the same counts.

| Run | Checks | Failures |
|---|---|---|
| bench on the RTL | 19427 | 0 |
| reset test on the RTL | 7399 | 0 |
| bench on the gate netlist | 19427 | 0 |
| reset test on the gate netlist | 7399 | 0 |
| bench with the rising-edge flops' reset late | 19427 | 0 |
| bench with the falling-edge flops' reset late | 19427 | 0 |

Scratch copies of the RTL under `/tmp/runs/logic3/faults`, each with one change, failed the script. With AZ closing between back-to-back reads, AZ open for a cycle after a run into idle, AZ opening at the start of a read that follows a write back to back, AZ moving at whole-cycle edges, EQ high from 3.0 T to 4.0 T, EQ low in idle after a read or EQ high only from 4.0 T to 4.5 T of a read, the bench failed in every run. With EQ or AZ low under reset, the reset test failed as well.

The gate netlist from before PA_EN was held high in idle was simulated in ngspice at tt (1.8 V, 27 C) and at ss_cold (1.62 V, -40 C) with the models that signoff uses at those corners, with a design-time testbench that is not kept in the project. The clock and the controls were driven through kit buffers, and each output was loaded with 5 fF. The sequence was reset, a write followed back to back by two reads, a request with READ and WRITE both high, a write one cycle later and a read right after it. In that netlist PA_EN was the OR of a flop high in cycles 0 to 3 and its falling-edge copy, and AZ stayed low after a read until the next operation. At both corners every output edge came at its place in the timing table of that netlist, with no other crossing of VDD/2. More than 0.5 ns away from its own edges, no output was more than 0.5 mV from a rail. The table gives the delay from the 50 % crossing of the buffered clock edge that launches the output to that of the output.

| Edge | tt (ps) | ss_cold (ps) |
|---|---|---|
| PRE_N rising | 288 | 472 to 473 |
| PRE_N falling | 333 | 577 |
| ISOLATE, AZ rising at 0 | 348 | 586 |
| PA_EN rising at 0 | 360 | 599 |
| ISOLATE, AZ falling at a half cycle | 376 | 639 |
| WL_EN rising | 355 | 591 |
| WL_EN falling | 406 | 707 |
| SAE, WE rising | 360 | 599 to 600 |
| PA_EN, SAE, WE falling at a half cycle | 445 | 796 |
| WDATA | 305 to 345 | 503 to 595 |

WL_EN is high for 1.32 ns at tt and 1.41 ns at ss_cold. Against the netlist with a busy flag and a two-bit counter, PA_EN rose 44 ps sooner at tt and 74 ps sooner at ss_cold, because its flop no longer drove the request decode, and every other edge moved by 19 ps or less. This simulation has not been repeated on the current netlist. There PA_EN is tied high. AZ falls at 1.5 T through `offset_held_fall` and rises at 5.0 T through `offset_held_rise`, each through a NAND and its buffer, and EQ moves at whole-cycle edges through `equalize_off`, an inverter and its buffer. ISOLATE falls at 0.5 T through `isolate_start_fall` and rises at 4.0 T through `isolate_read_rise`, each through a NOR and its buffer. None of these edges has been measured on their own; the whole-path benches run them at every corner. In CI the sequencer acts in every whole-path bench and in the `logic` bench, and the `flow` bench places and routes it (`doc/flow.md`).
