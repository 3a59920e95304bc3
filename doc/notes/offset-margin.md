# Offset and noise margin on the schematic

## Seen

On the landed schematic the offset sigma at ss_cold was 4.26 mV once the offset bench's line load
summed to the column's, and noise at fs_hot was 1.19 mV. Extraction adds bottom plate and gate
wiring that lower alpha, so the design targets for the schematic's worst corner are at most
4.0 mV offset sigma and 1.0 mV noise, with energy under 1 pJ at tt.

## Runs

Every figure below comes from `signoff sim signoff/schematic/bamvel.toml BENCH --corner C`,
which holds the mux and sense amplifier as schematics and each VPP capacitor as 151 fF plate to
plate with 14.6 fF per plate to VSS (`spice/vppcap_schematic.spice`). Offset runs use 50 samples
with the tool's fixed seeds. The sense delays marked "extracted" come from
`signoff run signoff/sense_amp.toml` with the StrongARM sizes drawn in `layout/sense_amp.py`.

## Breakdown at ss_cold

`offset_shares` steps the threshold of each of the preamplifier's 19 devices by its own mismatch
sigma and refers the change at SAE to the bitline; `latch_offset` finds the StrongARM's own input
offset by a binary search, fed from a preamplifier replica's common mode through 20 kOhm.

| Figure | First resize | Chosen sizes |
|---|---|---|
| alpha at SAE | 0.831 | 0.843 |
| gain from gate to output at SAE | 4.37 | 4.77 |
| auto-zero switch injection (mV) | 1.24 | 1.46 |
| preamplifier pair (mV) | 1.61 | 2.15 |
| loads and helpers (mV) | 1.01 | 1.74 |
| tail, isolation switches and keepers (mV) | 0.63 | 0.66 |
| preamplifier, all devices (mV) | 2.00 | 2.84 |
| StrongARM alone, at its input (mV) | 5.88 | see below |
| offset sigma, whole read (mV) | 4.27 | 3.94 |

In the first resize the preamplifier's devices explain 2.00 mV of 4.27 mV, and the StrongARM's own
5.88 mV over the gain and alpha adds 1.62 mV, which leaves about 3.4 mV unexplained. The only
change that moved the total much was the preamplifier's differential gain (attempt A), so the rest
is taken to reach the decision through the preamplifier's output; the `latch_offset` bench,
which drives the latch through a fixed 20 kOhm, does not reproduce it. This is an inference from
the attempts, not a separate run. The residual-offset model later found every device's share by the
decision's own binary search on the extraction (doc/notes/model.md). It puts the StrongARM's part
at 2.64 mV of bitline signal at tt and 2.80 mV at ss_cold, against the 1.62 mV that its static
offset gave here, and shows that its cross-coupled NMOS, at 1 by 0.15 um, give 3.57 mV of its
7.44 mV input offset in quadrature. It also shows that `offset_shares`, which takes the preamplifier's
shares at SAE, reads them high at the cold corners (doc/notes/model-preamplifier-shares.md).

With the chosen sizes the StrongARM's input common mode at ss_cold is 0.60 V, and the binary
search of `latch_offset` reaches its 100 mV bound in some samples, so its sigma there
(12.5 mV) is not a clean figure. At tt, with an input common mode of 0.73 V, it gives 8.42 mV,
every sample between -19 and 21 mV (`latch_offset --corner tt`, 50 samples).

## Attempts

| Attempt | Change from the line above | Offset ss_cold (mV) | Offset sf_cold (mV) | Noise, worse hot corner (mV) | Energy tt (pJ) | Result |
|---|---|---|---|---|---|---|
| first resize | pair 1.6/1, loads 1.6/1.5, helpers 1.0/1.5, AZ NMOS 2 um, StrongARM pair 4/0.5 | 4.27 | 4.05 | 0.879 (ff_hot) | 0.906 | offset over 4.0 mV |
| A | helpers 1.2 um, 0.75 of the load | 3.36 | not run | not run | 0.929 | energy near 1 pJ before extraction |
| B | StrongARM pair 2/0.5, tail 2 | 3.45 | not run | not run | 0.892 | energy still high |
| C | pair 1.2/1, loads 1.2/1.5, helpers 0.9/1.5 | 3.78 | 3.52 | 0.913 (ff_hot) | 0.770 | extracted sense_delay 2.15 ns at ss_cold, over 2 ns |
| D | C with helpers 0.96 um, 0.8 of the load | 3.96 | not run | not run | 0.777 | no better than C |
| chosen | C with StrongARM pair 4/0.25, tail 4 | 3.94 | 3.50 | 0.909 (ff_hot) | 0.791 | meets all three targets |

Widths and lengths are in um. Attempt A raised the DC loop gain at tt from 6.9 to 9.8 with 4 % more
branch current (`stability`), and cut the offset by 0.9 mV. Attempt C scaled the pair, loads and helpers
down together, which keeps V_az (0.644 V at sf_cold against 0.636 V for the first resize) and cuts
the branch current at tt from 16.2 to 12.8 uA.

## Decision delay

Attempt C's sense amplifier decided in 0.98 ns at ss_cold on the schematic and 2.15 ns on the
extraction, where about 13.8 fF of wiring loads each StrongARM output. The `sense` bench at
ss_cold on the schematic, each line a change from C:

| Change | delay_ns |
|---|---|
| none (C) | 0.977 |
| StrongARM pair L 0.25 | 0.816 |
| cross-coupled inverters 2 um | 1.184 |
| set-reset latch NAND inputs in the earlier order | 0.953 |
| preamplifier pair L 1.5 | 1.289 |
| preamplifier pair 1.0/1.5 | 1.413 |
| pair L 1.5 and StrongARM pair L 0.25 | 1.160 |
| StrongARM pair 4/0.5, tail 4 | 1.034 |

On the extraction at ss_cold, with attempt C's preamplifier:

| StrongARM pair and tail | delay_ns |
|---|---|
| 2/0.5, tail 2 | 2.15 |
| 2/0.25, tail 2 | 1.93 |
| 4/0.5, tail 4 | 1.80 |
| 3/0.35, tail 3 | 1.60 |
| 4/0.25, tail 4 | 1.50 |

A slower or weaker preamplifier (pair L 1.5) lengthens the decision even though it raises V_az,
so the preamplifier's current is kept. The lvt StrongARM pair at L 0.25, 4 um wide, gives the
shortest decision with 1 um2 of gate, and is the chosen size. These delay runs used 22.5 fF per
sense bitline; the `sense` bench now carries the 21.7 fF that `scripts/bitline_load.py` measures.

## Fix

The preamplifier's pair is 1.2/1, its loads 1.2/1.5 and its helpers 0.9/1.5; the auto-zero NMOS
switches are 2 um with 1 um dummies; the StrongARM pair is 4/0.25 with a 4 um tail. The layout
draws these sizes.

Every attempt above started each read from a write state with PA_EN low. The sequencer now keeps
PA_EN high through writes (doc/notes/gate-common-mode.md), and the block benches start from that
state. With it, the offset sigma over 50 samples is:

| Corner | Schematic (mV) | Extraction (mV) |
|---|---|---|
| tt | 3.00 | 3.54 |
| ss_cold | 3.11 | 3.58 |
| ff_hot | 3.13 | 3.76 |
| sf_cold | 3.05 | 3.49 |
| fs_hot | 3.52 | 4.36 |

The schematic column is `signoff sim signoff/schematic/bamvel.toml offset --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 50`, and the extraction column is
`signoff run signoff/bamvel.toml`, which also gives noise of at most 0.88 mV (ff_hot) and
0.92 pJ per read at tt on the extraction.

## Stretch row

The stretch row asks for 3 mV. Three attempts are recorded, each on the extraction at its worst
corner, fs_hot:

| Attempt | Change | Offset sigma at fs_hot (mV) |
|---|---|---|
| 1 | helpers at 0.75 of the loads (attempt A above), kept in the chosen sizes | 4.36, landed CI run, start from a write |
| 2 | StrongARM pair 4/0.25 with a 4 um tail (the chosen sizes) | 4.36, the same run |
| 3 | output equalizer that removes the preamplifier's own output offset before each wordline (doc/notes/idle-and-reset.md) | 4.74, CI run of this design, from the worst start state |

The 50-sample sigma moves by about 20 % with the draw of random numbers, which every added device
changes, so attempts 2 and 3 differ by less than that spread. At tt the model in the same CI run puts
the StrongARM's share at 3.47 mV of 3.70 mV (8.21 mV at its inputs over a gain of 2.94 at SAE and
alpha of 0.80), so the latch alone is over 3 mV there. One lead is left and has not been tried: energy per read fell to 0.71 pJ at tt,
which leaves room for about 60 % more preamplifier current and so more gain at SAE, together
with a larger StrongARM pair, whose decision at ss_cold (0.98 ns on the cell) has room under
2 ns. The row stays in `signoff/pending` with its best figure.

## Drawn column

Once the column was drawn, `scripts/bitline_load.py` measured 10.27 fF of cells and wire a line on
its extraction at tt, where the schematic's estimated wiring had given 12.85 fF, and the offset
bench's line load followed. With the sizes above, the offset sigma of 50 samples rose to 5.44 mV
at fs_hot and 4.16 mV at tt (`signoff sim signoff/bamvel.toml offset --corner fs_hot,tt`), so the
offset row failed at fs_hot. The StrongARM's share is set by the preamplifier's gain at SAE, and
the energy at tt had room, so the preamplifier's pair, loads, helpers and tail switch were widened
together, which keeps their ratios and V_az and raises the branch current:

| Attempt | Preamplifier pair, loads, helpers, tail | Offset at fs_hot (mV) | Energy at tt (pJ) | Result |
|---|---|---|---|---|
| drawn column, sizes above | 1.2/1, 1.2/1.5, 0.9/1.5, 3 | 5.44 | not run | over 5 mV |
| 1 | 1.5 times: 1.8/1, 1.8/1.5, 1.35/1.5, 4.5 | 4.22 | 0.916 | chosen |
| 2 | 2 times: 2.4/1, 2.4/1.5, 1.8/1.5, 6 | 3.69 | 1.129 | energy over 1 pJ |

Each attempt redrew the sense amplifier (DRC, LVS and pex pass) and ran the offset bench at fs_hot
on 50 samples and the energy bench at tt, in a copy of the project. Attempt 1 gives 19.0 uA a
branch at tt (12.8 uA before) and keeps the auto-zero loop's phase margin at 101.3 deg at fs_hot
(`stability`), with V_az 0.779 V at tt and 0.690 V at ss_cold.

The sizes of attempt 1 replace the preamplifier's sizes of the fix above. In the CI run on a clean
clone of aa1f014, every analog block extracted, the offset sigma over 50 samples is:

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Offset sigma (mV) | 3.33 | 3.62 | 3.77 | 3.55 | 4.22 |

The energy per read at tt is 0.915 pJ in the same run, and the model puts the StrongARM's share at
2.83 mV of 3.01 mV at tt (7.99 mV at its inputs over a gain of 3.61 at SAE and alpha of 0.78).
For the stretch row this is a fourth attempt, 4.22 mV at fs_hot against 3 mV. Attempt 2 gave
3.69 mV but drew 1.13 pJ a read, so the stretch row is out of reach within the energy limit by
widening the preamplifier alone, and it stays in `signoff/pending` with 4.22 mV.


## Full-swing start state

Since doc/notes/full-swing-recovery.md the offset rows start from a full-swing read of either
value, its wordline on for the whole WL_EN window, and one idle cycle, and the read under test is
a cell current over the WL_EN window. With the StrongARM pair at 5 by 0.25 um and its
cross-coupled NMOS at 2 by 0.15 um, `signoff sim signoff/bamvel.toml offset --corner C --samples
50` on ec462d5, which draws the samples of `signoff run`, gives:

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Offset sigma (mV) | 3.72 | 4.41 | 3.78 | 4.36 | 4.55 |

The stretch row reads 4.55 mV at fs_hot from this start state, against 3 mV, and stays in
`signoff/pending`. The model (`make error-rate` on the same commit) puts the StrongARM's share at
3.87 mV of 4.25 mV at fs_hot, so the latch alone is over 3 mV. The 4.22 mV above came from the earlier start state, a read of a 60 mV charge
step of one sign.
