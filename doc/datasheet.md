# Bamvel datasheet

Bamvel is an offset-cancelling sense path for one SRAM column on SKY130, built from 1.8 V
devices. Sixteen 6T cells sit on one bitline pair with a PMOS precharge and equalizer, and a
2:1 transmission-gate mux passes the selected pair to the sense amplifier. The sense amplifier
stores its preamplifier's input offset on two VPP capacitors drawn in met1 to met4 (input offset
storage), amplifies the bitline difference, and decides with a StrongARM latch whose result a NAND
set-reset latch holds on DOUT. A synthesised sequencer makes every phase from a 400 MHz clock, so
a read or a write takes four cycles.

```
           WL[15:0]                 SEL0/SEL1        ISOLATE  AZ  PA_EN       SAE
              |                         |                 |    |    |          |
   +----------v---------+ BL0/BLB0 +----v------+ SBL/SBLB +v----v----v---+  +----v------+  +---------+
   | 16 bitcells        |--------->|           |--+------>| isolation,   |  | strongarm |  | srlatch |--> DOUT
   | precharge, equal.  |          | colmux    |  |       | Cs x2 (VPP), |->| (NMOS in) |->| (NAND)  |
   +--------------------+ BL1/BLB1 | 2:1 T-gate|  |       | preamp       |  +-----------+  +---------+
   | dummy pair, WL low |--------->|           |  +-- wdriver (WE, WDATA)
   +--------------------+          +-----------+
   CLK, RST_N, READ, WRITE, DIN --> sequencer --> PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA
```

## Ports

The top level is the subcircuit `bamvel` in `spice/bamvel.spice`.

| Port | Direction | Description |
|---|---|---|
| CLK | input | 400 MHz clock, T = 2.5 ns |
| RST_N | input | reset, active low, asserted asynchronously and released through two flops |
| READ, WRITE | input | operation request, sampled at a rising edge; both high is no operation |
| DIN | input | write data, sampled with WRITE |
| SEL0, SEL0_N, SEL1, SEL1_N | input | column select of the mux, pair 0 or pair 1 |
| WL0 to WL15 | input | row wordlines, each gated by WL_EN outside the IP |
| WL_EN | output | wordline window from the sequencer |
| DOUT, DOUT_N | output | read data, held by the set-reset latch until the next read |
| VDD | supply | 1.8 V, 1.62 to 1.98 V |
| VDD_SEQUENCER | supply | the sequencer's own supply, which the energy row leaves out |
| VSS | ground | |

## Timing

An operation starts at a rising edge of CLK where READ or WRITE, but not both, is high, and the
next one can start 4 T later. Times are from that edge.

| Signal | Read | Write |
|---|---|---|
| PRE_N (precharge off) | high 1.0 T to 4.0 T | high 1.0 T to 4.0 T |
| ISOLATE | low 0.5 T to 4.0 T | high |
| AZ (offset store) | high at 0, low from 1.5 T to 5.0 T, or on through a following read | high |
| EQ (output equalizer) | low 2.0 T to 4.0 T | high |
| PA_EN | high, also in reset | high, also in reset |
| WL_EN | high 2.0 T to 2.5 T | high 2.0 T to 2.5 T |
| SAE | high 3.0 T to 4.5 T | low |
| WE | low | high 1.0 T to 3.5 T |

DOUT is valid at SAE plus the decision delay, at most 2.0 ns, and holds until the next read's
decision. During a read the selected bitline pair must reach at least 60 mV of difference at SAE.

Between operations the path is idle: PA_EN and AZ stay high, so the preamplifier keeps its
auto-zero loop running, EQ is high and PRE_N is low. ISOLATE is high, so the plate keepers hold
both storage plates at VDD. A read may follow a read or a write back to
back, or any number of idle cycles. In a run of back-to-back reads AZ stays low, and the offset
stored by the first read of the run serves every read of it. The equalizer, guarded inside the
sense amplifier by AZ, shorts the preamplifier's outputs from the end of each decision until 2.0 T
of the next read, so no decision is carried into the next one. The stored levels leak at about
0.1 mV/us at 105 C (doc/notes/idle-and-reset.md), so you must break a run of back-to-back reads
with one idle cycle or a write at least every 10 us (1000 reads).

Reset (RST_N low) returns the sequencer to idle and leaves the preamplifier running, so a read
may start at the first edge that reset allows, the third rising edge after RST_N rises. At power-up
the auto-zero loop needs up to 22 ns to settle from either rail at ss_cold (`startup`), so you must
hold RST_N low for at least 10 cycles after VDD is within its range.

## Results

Every figure names its source and run. "Extraction" means that every analog block is simulated
from its extracted layout with wiring capacitance: the column with its sixteen bitcells and its
precharge, the column mux, the write driver and the sense amplifier. Only the sequencer's gates
and the testbenches' own kit cells are simulated from their SPICE netlists. The whole-path
figures come from `signoff run signoff/bamvel.toml` as `.ci/run` on a clean clone of ec462d5 ran
it, which ended in SIGNOFF PASS, and the figures of the drawn cells from the runs of their own
configurations in the same CI run. The corner named is the worst. The offset rows start every
search step from the worst start state that use allows: a full-swing read of either value, its
wordline on for the whole WL_EN window, followed by one idle cycle
(doc/notes/full-swing-recovery.md). The read rows read each value after a reset, a read and a write,
back to back, after one idle cycle and after a long idle.

| Figure | Limit | Result | Where | Source |
|---|---|---|---|---|
| residual offset sigma, 50 samples | at most 5 mV | 4.55 mV | fs_hot | extraction |
| residual offset sigma at typical | at most 5 mV | 3.72 mV | tt | extraction |
| residual offset sigma, stretch | at most 3 mV | 4.55 mV, missed | fs_hot | extraction |
| input-referred noise, estimate from .noise | at most 1.2 mV | 0.81 mV | ff_hot | extraction |
| reads at 60 mV, both polarities, every start state | 0 errors | 0 errors | all five corners | extraction |
| reads at 40 mV, stretch | 0 errors | 0 errors | all five corners | extraction |
| SAE to DOUT at 60 mV, whole path | at most 2.0 ns | 0.86 ns | ss_cold | extraction |
| SAE to DOUT at a 60 mV split, sense amplifier alone | at most 2.0 ns | 0.99 ns | ss_cold | extraction, `signoff run signoff/sense_amp.toml` |
| kickback at the cell side of the mux | at most 10 mV | 1.98 mV | fs_hot | extraction |
| energy per read at 60 mV, sequencer excluded | at most 1 pJ | 0.978 pJ | tt | extraction |
| energy per read with the whole 1.25 ns wordline window (1.28 V swing) | reported | 0.985 pJ | tt | extraction, `signoff sim signoff/bamvel.toml energy_window --corner tt` on ec462d5 |
| auto-zero loop phase margin | at least 60 deg | 100.2 deg | fs_hot | schematic devices with every capacitor of the extracted sense amplifier |
| start-up: V_az from both rails | within 2 mV | -0.014 mV | fs_hot | extraction |
| storage capacitance, smaller of the two | at least 25 fF | 151 fF | | extraction, `signoff run signoff/sense_amp.toml` |
| write and read of every word | 0 errors | 0 errors | tt | extraction |
| write and read of a pattern with idle gaps and a reset | 0 errors | 0 errors | all five corners | extraction |
| reads through the mux alone | 0 errors | 0 errors | all five corners | extraction, `signoff run signoff/colmux.toml` |
| every cell of the column written with each value and read back, at least 60 mV in the wordline window | 0 errors | 0 errors (smallest split 504 mV, fs_hot) | all five corners | extraction, `signoff run signoff/column.toml` |
| writes through the mux into both ends of the column, and a read split left alone while WE is low | 0 errors | 0 errors (largest shift 0.10 mV, ff_hot) | all five corners | extraction, `signoff run signoff/wdriver.toml` |
| residual offset sigma from the model | at most 5 mV | 3.49 mV | tt | model, from block runs on the extraction |
| model against the 50-sample run | within 25 % | 6.0 % | tt | model and extraction |
| sequencer bench and reset test | 0 failures | 0 failures | RTL and gate netlist | Icarus |
| sequencer routing and DRC violations | 0 | 0 | | stock OpenROAD flow |
| sequencer setup slack, 5 % derate | at least 0 ns | 0.037 ns | ss_n40C_1v60 | stock OpenROAD flow |
| sequencer hold slack, 5 % derate | at least 0 ns | 0.211 ns | ff_n40C_1v95 | stock OpenROAD flow |

The bitline capacitances come from the extracted column and are reported, not judged.
`scripts/bitline_load.py --corner C` probes the extracted netlists of ec462d5 at 1 MHz, and the
block benches take their line loads from it.

| Figure | tt | Over the corners | Estimate before the layout |
|---|---|---|---|
| wiring on one bitline (extraction, `column.spice`) | 6.95 fF | | 8.4 fF |
| cells and wire of one line, precharge excluded | 10.27 fF | 9.98 to 10.78 fF | 12.85 fF |
| column and mux seen from SBL, precharge excluded | 22.20 fF | 21.60 to 22.74 fF | 21.74 fF |
| sense amplifier and write driver seen from SBL in a read | 55.79 fF | 55.41 to 56.11 fF | 41.42 fF |
| one wordline across the column | 1.92 fF | | 0.5 fF |

The path draws its idle current from VDD whenever it is not reading or writing, in reset too. The
`function` bench of the same run measures it in its 10-cycle idle gaps:

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Idle current (uA) | 41.7 | 14.8 | 76.0 | 15.8 | 37.7 |

The corners are tt (1.8 V, 27 C), ss_cold and sf_cold (1.62 V, -40 C), ff_hot (1.98 V, 105 C)
and fs_hot (1.62 V, 105 C). In this PDK, sf is fast NMOS with slow PMOS. `doc/notes/crossings.md` gives the
shortest bench of each block at the crossings of these ranges.

The read figures use a searched wordline pulse of 68 to 136 ps at 60 mV and 57 to 108 ps at 40 mV
that gives the named swing within 1 mV (`doc/notes/swing-search.md`). The write-and-read rows use
the sequencer's own wordline window.

![Offset histogram](plots/offset_histogram.png)

The histogram shows the 50 mismatch samples of the offset row at fs_hot, the worst corner, in the
same run (`make offset-histogram` after `signoff run signoff/bamvel.toml`).

## Read error against swing

The model in `model/` (doc/notes/model.md) takes each device's share of the offset from the
decision's binary search on the extracted sense amplifier, weighs it with the kit's threshold
sigma, and adds the noise of the `noise` bench. `make error-rate` runs it at the five corners and
plots the probability that a read decides wrong against the bitline swing at SAE, from offset and
noise alone.

![Read error against swing](plots/read_error.png)

| Corner | Offset sigma, model (mV) | Noise (mV) | Swing for one error in 10^9 reads (mV) |
|---|---|---|---|
| tt | 3.49 | 0.67 | 21.7 |
| ss_cold | 4.02 | 0.57 | 24.6 |
| ff_hot | 3.57 | 0.81 | 22.6 |
| sf_cold | 4.04 | 0.57 | 24.6 |
| fs_hot | 4.25 | 0.78 | 25.9 |

The table and the plot come from `make error-rate` on ec462d5, whose model runs start from the
offset bench's worst start state. The model reads 4.25 mV at fs_hot against the 4.55 mV of the
50-sample run, which also holds the mismatch of the mux, the precharge and the set-reset latch
that the model leaves out (doc/notes/model.md). The 60 mV swing of the read row leaves a wide margin by this
measure, and the 40 mV stretch row read every read right at every corner in the CI run.

## Storage capacitors

Each VPP capacitor has 32 fingers of 0.4 um at a 0.3 um spacing, 12.5 um long, in met1 to met4
joined by stacked vias. Its extraction in the sense amplifier gives 150.95 fF plate to plate and
13.8 fF from each plate to VSS, shields included. `make density` draws capacitors of 16 fingers of
10 um at several spacings, extracts each alone in Magic with every coupling kept, and compares
the drawn capacitor with a cap_mim_m3_1 of the same value from Magic's generator, whose
plate-to-plate value is the kit model's at tt plus its extracted wiring.

![VPP density against spacing](plots/vpp_density.png)

![VPP against cap_mim_m3_1](plots/capacitor_comparison.png)

| Capacitor | Finger spacing (um) | Spacing over metal-to-metal height | Plate to plate (fF) | Bottom plate (fF) | Area (um2) | Density (fF/um2) | Bottom plate share |
|---|---|---|---|---|---|---|---|
| VPP, 16 fingers | 0.3 | 0.83 | 58.98 | 6.77 | 124.3 | 0.475 | 0.115 |
| VPP, 16 fingers | 0.35 | 0.97 | 54.91 | 7.31 | 134.0 | 0.410 | 0.133 |
| VPP, 16 fingers | 0.4 | 1.11 | 51.38 | 7.86 | 143.8 | 0.357 | 0.153 |
| VPP, 16 fingers | 0.5 | 1.39 | 45.55 | 8.96 | 164.0 | 0.278 | 0.197 |
| VPP, 16 fingers | 0.6 | 1.67 | 40.92 | 10.06 | 184.8 | 0.221 | 0.246 |
| VPP, 16 fingers | 0.8 | 2.22 | 34.04 | 12.27 | 228.2 | 0.149 | 0.360 |
| VPP, 16 fingers | 1.0 | 2.78 | 29.15 | 14.47 | 273.9 | 0.106 | 0.496 |
| VPP as drawn, alone | 0.3 | 0.83 | 150.95 | 13.52 | 307.2 | 0.491 | 0.090 |
| cap_mim_m3_1, 8.35 by 8.35 um | | | 151.25 | 3.02 | 89.3 | 1.693 | 0.020 |

The metal-to-metal height is 0.36 um, the mean of the three dielectric gaps between met1 and
met4 (0.27, 0.42 and 0.39 um). The bottom plate is the larger of the two plates' capacitance to
the substrate. The MiM capacitor is about 3.5 times denser and has under a quarter of the bottom plate
share.

## Layout

Every analog block is drawn by a short gdstk script in `layout/` and signed off by its own
configuration on DRC in KLayout and Magic, LVS, extraction and a LEF view (doc/layout.md).

| Bitcell | Column | Column mux | Write driver |
|---|---|---|---|
| ![bitcell](plots/bitcell_layout.png) | ![column](plots/column_layout.png) | ![colmux](plots/colmux_layout.png) | ![wdriver](plots/wdriver_layout.png) |

![sense amplifier](plots/sense_amp_layout.png)

## Area

Area is reported, not judged. The figure of each signed-off cell is signoff's `CELL.area_um2` of its own
configuration in the CI run above, and the bitcell and the capacitor are read from their layouts.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| sense_amp | 56.82 by 58.96 | 3350 |
| column, 16 bitcells with the precharge and equalizer | 5.51 by 36.27 | 199.8 |
| bitcell, inside the column | 5.51 by 1.94 | 10.7 |
| wdriver | 7.56 by 14.53 | 109.8 |
| colmux | 6.85 by 9.35 | 64.0 |
| vppcap, each, inside the sense amplifier | 22.1 by 13.9 | 307 |
