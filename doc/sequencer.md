# Sequencer logic

The sequencer in `rtl/sequencer.sv` makes the phases of the sense path from the 400 MHz clock (T = 2.5 ns). An operation starts at a rising edge where no operation is running and READ or WRITE, but not both, is high. It runs for exactly four cycles, so the next operation can start at 4 T. DIN is captured in WDATA at the edge that samples WRITE and is held until the next write, so DIN may change right after that edge.

## Ports

| Port | Direction | Idle and reset level | Description |
|---|---|---|---|
| CLK | input | | 400 MHz clock |
| RST_N | input | | reset, asserted asynchronously and released by two flops inside |
| READ, WRITE | input | | operation request, both high is no operation |
| DIN | input | | write data |
| PRE_N | output | low | bitline precharge, active low |
| ISOLATE | output | high | opens the isolation switches |
| AZ | output | high | offset store |
| PA_EN | output | low | preamplifier tail |
| WL_EN | output | low | wordline window |
| SAE | output | low | sense enable |
| WE | output | low | write enable |
| WDATA | output | low | write data held for the write driver |

Note that after a read AZ and ISOLATE stay low until the next operation, and after a write they stay high until the next read.

## Timing

Times are from the rising edge that starts the operation.

| Output | Read | Write |
|---|---|---|
| PRE_N | high 1.0 T to 4.0 T | high 1.0 T to 4.0 T |
| PA_EN | high from 0 to 4.5 T, or on into a following operation | high from 0 to 4.5 T, or on into a following operation |
| AZ | high at 0, low at 1.5 T | high at 0 |
| ISOLATE | low at 0.5 T | high at 0 |
| WL_EN | high 2.0 T to 2.5 T | high 2.0 T to 2.5 T |
| SAE | high 3.0 T to 4.5 T | low |
| WE | low | high 1.0 T to 3.5 T |

## Structure

A busy flag, a two-bit phase and a read flag hold the state. Every output flop is a rising-edge flop whose D is decoded from the next state, so each output changes at its edge with only a clock-to-Q delay. An output that changes at a falling edge is formed by one gate from a rising-edge flop and a falling-edge copy of it. The copy takes its D straight from the rising-edge flop, because a gate on that half-cycle path would leave no setup slack at ss_n40C_1v60. The two gate inputs never change at the same edge, so the output cannot glitch.

| Output | Rising-edge flop | Gate |
|---|---|---|
| ISOLATE, AZ | holds the inverted level | NAND of the flop and its copy |
| PA_EN, SAE, WE | holds the level | OR of the flop and its copy |
| WL_EN | high from 2.0 T to 3.0 T | flop AND NOT its copy |

Every flop resets to 0, so the idle-high outputs ISOLATE and AZ are held inverted. A flop with an asynchronous set would be mapped with inverters around a resetting flop, and the inverter would land on the half-cycle path. Note that asserting RST_N between 2.5 T and 3.0 T clears both WL_EN flops at once, and a short pulse on WL_EN is then possible.

## Building the SPICE netlist

You build the gate netlist and its SPICE subcircuit from the project root:

```
mkdir -p build/sequencer
TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c scripts/synth_sequencer.tcl
python3 scripts/netlist_to_spice.py build/sequencer/sequencer.v --top sequencer \
    --output build/sequencer/sequencer.spice --cells build/sequencer/cells.txt
```

Set TMPDIR to a short path, because ABC hangs with a long one when TERM is unset. The synthesis maps to sky130_fd_sc_hd with the tt Liberty, keeps the lpflow and probe cells out, and drives every output through a buf_4, since the outputs reach device gates in the sense path. It stops with an error if a falling-edge flop takes its D from anything but a rising-edge flop, and if any cell is not the kit's.

The converter writes `.subckt sequencer CLK RST_N READ WRITE DIN PRE_N ISOLATE AZ PA_EN WL_EN SAE WE WDATA VDD VSS`, with the pin order of each cell taken from the kit's cell SPICE. VPWR and VPB go to VDD, and VGND and VNB go to VSS. It stops on a cell that the kit lacks, a netlist it can't read, a constant or an assignment (run hilomap and insbuf first) and an input left open. `build/sequencer/cells.txt` lists the kit cells used, one a line below its header, and each of them must be listed as a `[[cell]]` with `schematic = ""` in a configuration that simulates the sequencer.

List the sequencer as a `[[cell]]` with `schematic = "build/sequencer/sequencer.spice"`, or include that file from the deck. signoff then finds the kit cells inside it. With the `netlist` key instead, signoff includes the file as it is and leaves the kit cells inside it out of the run, so ngspice stops on an unknown subcircuit.

## Results

The gate netlist was simulated once at tt (1.8 V, 27 C) and at ss_cold (1.62 V, -40 C) through `signoff sim`, with a design-time testbench that is not kept in the project, the clock and the controls driven through kit buffers and 5 fF on each output. The sequence was reset, a write, two reads, an idle request with READ and WRITE both high, a write and a read. At both corners every output edge came at its place in the timing table, with no other crossing of VDD/2 and no excursion of more than 0.5 mV from a rail away from the edges. In CI the sequencer acts in every whole-path bench, and its own self-checking bench and flow are not built yet. The table gives the delay after the nominal time, from the 50 % crossing of the buffered clock to that of the output.

| Edge | tt (ps) | ss_cold (ps) |
|---|---|---|
| PRE_N rising | 285 | 468 |
| PRE_N falling | 331 | 573 |
| ISOLATE, AZ, PA_EN rising at 0 | 358 to 360 | 595 to 600 |
| ISOLATE, AZ falling at a half cycle | 391 | 673 |
| WL_EN rising | 388 | 652 |
| WL_EN falling | 381 | 656 |
| SAE, WE rising | 358 | 595 |
| PA_EN, SAE, WE falling at a half cycle | 461 | 831 |
| WDATA | 294 to 335 | 480 to 581 |
