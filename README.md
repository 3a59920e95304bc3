# Bamvel

Bamvel is an offset-cancelling SRAM column sense path for SKY130 with 1.8 V devices. One pair of
bitlines with sixteen 6T cells is precharged and equalized by PMOS devices, and a 2:1
transmission-gate mux passes the selected pair to the sense amplifier. The sense amplifier stores
its own input offset on two VPP coupling capacitors drawn in met1 to met4, amplifies the bitline
difference with a diode-loaded preamplifier, and decides with a StrongARM latch and a NAND
set-reset latch that holds DOUT. A SystemVerilog sequencer, synthesised to sky130_fd_sc_hd cells,
makes the precharge, offset-store, wordline and sense-enable phases from a 400 MHz clock, so one
read or write takes four cycles.

```
           WL[15:0]                 SEL0/SEL1        ISOLATE  AZ  PA_EN       SAE
              |                         |                 |    |    |          |
   +----------v---------+ BL0/BLB0 +----v------+ SBL/SBLB +v----v----v---+  +----v------+  +---------+
   | 16 bitcells        |--------->|           |--+------>| isolation,   |  | strongarm |  | srlatch |--> DOUT
   | precharge, equal.  |          | colmux    |  |       | Cs x2 (VPP), |->| (NMOS in) |->| (NAND)  |
   +--------------------+ BL1/BLB1 | 2:1 T-gate|  |       | preamp       |  +-----------+  +---------+
   | dummy pair, WL low |--------->|           |  +-- wdriver (WE, WDATA)                   |
   +--------------------+          +-----------+                                   dfxtp_1 load
   CLK, RST_N, READ, WRITE, DIN --> sequencer --> PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA
```

`doc/datasheet.md` is the datasheet: ports, timing, every figure with its run, and the plots.

## Results

The figures below come from `.ci/run` on a clean clone of ec462d5, which took 3126 s in all, over
the 30 minutes that CI aims at (`doc/notes/ci-time.md`). Every configuration ended in SIGNOFF
PASS, with the stretch row offset_stretch printed as a missed note. Both misses are listed in
`signoff/pending`. Every analog block is simulated from its extracted layout,
with wiring capacitance: the column with its bitcells and precharge, the column mux, the write
driver and the sense amplifier. Only the sequencer's gates and the benches' own kit cells are
simulated from their SPICE netlists. The tool's table marks each whole-path row "met on the
schematic", because the configuration is of kind models, although its netlists hold the
extracted cells. The worst corner is given unless the row is at typical only. The offset rows
start from the worst legal state, a full-swing read of either value followed by one idle cycle
(`doc/notes/full-swing-recovery.md`), and the read rows read each
value after a reset, a read and a write, back to back, after one idle cycle and after a long idle
(`doc/notes/idle-and-reset.md`).

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function_tt: every word written and read back, both values | 0 errors | 0 errors | tt | extraction |
| function: four words written and read back, with idle gaps and a reset | 0 errors | 0 errors | all five corners | extraction |
| offset: residual offset sigma, 50 samples | at most 5 mV | 4.55 mV | fs_hot (3.72 mV at tt) | extraction |
| offset_stretch | at most 3 mV | 4.55 mV, missed | fs_hot | extraction |
| noise: input-referred, estimate from .noise | at most 1.2 mV | 0.81 mV | ff_hot | extraction |
| read: both polarities at 60 mV | 0 errors | 0 errors | all five corners | extraction |
| read_40mv (stretch) | 0 errors | 0 errors | all five corners | extraction |
| delay: SAE to DOUT at 60 mV | at most 2.0 ns | 0.86 ns | ss_cold | extraction |
| kickback: peak at the cell side | at most 10 mV | 1.98 mV | fs_hot | extraction |
| energy per read | at most 1 pJ | 0.978 pJ | tt | extraction |
| stability: auto-zero loop phase margin | at least 60 deg | 100.2 deg | fs_hot | schematic devices with the extracted sense amplifier's capacitors, read at each run |
| startup: V_az from gates at 0 V and at VDD | within 2 mV | -0.014 mV | fs_hot | extraction |
| model_offset: residual offset sigma from the model | at most 5 mV | 3.49 mV | tt | model, from block runs on the extraction |
| model_agreement_pct: model against the 50-sample run | at most 25 % | 6.0 % | tt | model and extraction |
| logic: sequencer bench and reset test | 0 failures | 0 failures | RTL and gate netlist in Icarus | Icarus |
| flow_violations: routing and DRC of the sequencer | 0 | 0 | | stock OpenROAD flow |
| flow_setup: worst setup slack, 5% derate | at least 0 ns | 0.037 ns | ss_n40C_1v60 | stock OpenROAD flow |
| flow_hold: worst hold slack, 5% derate | at least 0 ns | 0.211 ns | ff_n40C_1v95 | stock OpenROAD flow |

The three planted faults of `signoff/bamvel.toml`, the one of `signoff/colmux.toml` and the one of
`signoff/column.toml` were all caught in that run. The drawn cells have their own
configurations, each of which ended in SIGNOFF PASS with DRC, LVS, pex and the LEF view clean:

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| column_read: every cell written with each value and read back | 0 errors | 0 errors | all five corners | `signoff run signoff/column.toml` |
| write_drive: both ends of the column written through the mux, and a read split left alone | 0 errors | 0 errors | all five corners | `signoff run signoff/wdriver.toml` |
| mux_read: both polarities through the mux at 60 mV | 0 errors | 0 errors | all five corners | `signoff run signoff/colmux.toml` |
| sense_delay: SAE to DOUT at a 60 mV split | at most 2.0 ns | 0.99 ns | ss_cold | `signoff run signoff/sense_amp.toml` |
| storage_capacitance: smaller plate-to-plate Cs | at least 25 fF | 151 fF | extraction | `signoff run signoff/sense_amp.toml` |

The drawn column carries 10.27 fF of cells and wire a bitline at tt, against 12.85 fF with the
wiring that its schematic estimated, and `doc/datasheet.md` lists the other extracted loads.
`make crossings` runs the shortest bench of each block at the crossings of the corner ranges
(`signoff/targets/crossings.toml`) outside CI, and `doc/notes/crossings.md` records its figures. The stretch row that is not
met is listed in `signoff/pending` with its best figure.

## Getting started

The project needs these tools, which come with the machine and are not installed by the project:
`signoff`, ngspice, Yosys, Icarus Verilog (`iverilog`), Magic, KLayout, Netgen, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3.11, make and
patch. `make setup` installs the Python packages that the scripts and tests import (NumPy,
Matplotlib, pytest and gdstk) from PyPI. `.ci/run` first checks that every one of these tools is
on the path and stops, naming the tool, when one is missing.

Two commands do the whole set-up from the project's root. The first installs the Python packages,
builds the sequencer's gate netlist and the drawn cells, and writes and reads back four words
through the whole path at typical:

    make main

The second runs the project's own tests:

    make test

`bash .ci/run` runs everything that CI runs: it checks the tools, builds the gm/ID tables and the
sequencer from source, checks the generated testbenches, runs `signoff run` on every configuration
in `signoff/` but not in its subfolders, runs the tests and prints the pending list with the time of each step.

## Sign-off

`signoff` is the project's sign-off tool. `signoff run signoff/bamvel.toml` runs every bench at
every corner of the locked limits in `signoff/bamvel.limits.toml`, runs the offset rows on 50
fixed-seed mismatch samples, and holds each figure to its row. Only a last line of SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Contents |
|---|---|
| `spice/` | leaf cells, one hand-written subcircuit each, and the levels `column`, `sense_amp` and `bamvel` |
| `benches/` | one ngspice testbench for each row; the whole-path benches are written by `scripts/write_benches.py` and the column bench by `scripts/write_column_bench.py` |
| `rtl/` | the sequencer |
| `scripts/` | gm/ID tables, sequencer synthesis and SPICE conversion, testbench writers, bitline load probe, the logic and flow benches, and the datasheet plots |
| `layout/` | one gdstk script for each drawn cell (bitcell, column, column mux, write driver, VPP capacitor, sense amplifier), their shared helpers, and the LEF writer |
| `model/` | the residual-offset, noise and read-error model with its `model` bench, and the VPP capacitance estimate |
| `flow/` | the sequencer's configuration and constraints for the stock OpenROAD flow |
| `signoff/` | sign-off configurations, locked limits copies and pending list; `signoff/schematic/` holds the whole path on its schematics for `signoff sim`, and `signoff/targets/` the configuration of `make crossings`, which CI does not run |
| `tests/` | the project's own tests, the sequencer's Icarus benches in `tests/logic/`, planted faults and test inputs |
| `doc/` | design review, design notes and plots |
