# Residual-offset model

The model in `model/` predicts three figures of the sense path from block runs at one corner: the
residual offset sigma after auto-zero, referred to the cell-side bitline difference, the
input-referred noise, and the probability that a read decides wrong at a given bitline swing.
Each device's share of the offset is its sensitivity, found on the extracted sense amplifier by the
same binary search of the decision as `benches/offset.sp`, times its threshold sigma from the
kit's own mismatch parameters. The `model` command bench in `signoff/bamvel.toml` makes the runs
and prints `sigma_mv`, which the locked row `model_offset` holds to at most 5 mV at tt and the goal
`model_agreement_pct` compares with the 50-sample mismatch run `offset_tt`.

| File | Contents |
|---|---|
| `model/offset.py` | the equations below |
| `model/devices.py` | the match of each schematic device to its fingers in the extraction |
| `model/bench.py` | the command bench: writes and runs the decks, reads them, prints the figures |
| `model/error_rate.py` | read error against swing at each corner, and `doc/plots/read_error.png` |

## Equations

The kit's mismatch is a threshold shift alone. One kit instance of width W and length L (um) has

    sigma_f = c * g(W, L) / sqrt(W L),    c = sw_mm_vth0_<model> * mismatch_factor

where g is 1 for nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt. For nfet_01v8 the kit multiplies the
whole threshold term by g = (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), which is 2.36
at 1 by 0.15 um. A device drawn as fingers gets one draw per finger, and a step of the whole
device moves each finger with its width's share, so

    sigma_vth^2 = sum over fingers of (w_f / W)^2 sigma_f^2

A search with the threshold of every finger of device i raised by 10 mV moves the flip of the
decision by dv_i of bitline signal and by dl_i of StrongARM input difference at SAE. The share of
a preamplifier device (auto-zero switches and dummies included) is taken at the preamplifier's
gates, that of a StrongARM device at the StrongARM's inputs:

    g_i = alpha * dv_i / 10 mV        (preamplifier and switches)
    l_i = dl_i / 10 mV                (StrongARM)

    sigma_os^2 = (sum_switches (g_i sigma_i)^2 + sum_preamplifier (g_i sigma_i)^2) / alpha^2
                 + sum_latch (l_i sigma_i)^2 / (alpha A)^2

Alpha is the gate difference over the bitline difference at SAE, and A the output difference over
the gate difference at SAE, both from a cell current of 0.16 uA (about 2.6 mV of bitline signal)
against the nominal run.

The noise is that of the `noise` bench, the gates' noise in the auto-zero phase over alpha and
the amplify phase's output noise over the bitline-to-output gain G, both integrated from 1 MHz to
100 GHz:

    sigma_n^2 = (v_gate / alpha_n)^2 + (v_out / G)^2

The offset is drawn once for each column and the noise for each read, both Gaussian. With mu the
nominal flip of the decision (the layout's systematic offset) and sigma^2 = sigma_os^2 +
sigma_n^2, a read of swing V errs with

    P(one) = Q((V - mu) / sigma),    P(zero) = Q((V + mu) / sigma)

and the plot and the table give the worse of the two.

## Block runs

The bench runs at the corner that signoff gives it, with `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, and writes its decks, their logs and `parameters.json` in `$SIGNOFF_DIR`.
Its `cell` list holds the extracted `sense_amp` and `colmux`, the `precharge` and `wdriver`
schematics and the kit cells `sky130_fd_sc_hd__inv_1`, `sky130_fd_sc_hd__buf_4` and
`sky130_fd_sc_hd__dfxtp_1`, which the benches' circuits use, and the schematics of the sense
amplifier's parts (`preamp`, `vppcap`, `strongarm`, `srlatch`) for the device list. The runs take
the offset bench's circuit with its start state, so the model sees the operation before the read
that the mismatch run sees, and every sample time counts from the read's own start, which the
deck gives as the source `vstart`.

| Run | Circuit | Netlist | Gives |
|---|---|---|---|
| `gains` | `benches/offset.sp` without its control section | extracted sense amplifier and mux | alpha, A and the kit coefficients |
| `search_nominal` | the same | the same | the nominal flip |
| `search0` to `search19` | the same | the same | one search for each of the 40 devices of the preamplifier and the StrongARM, two to a deck |
| `noise` | `benches/noise.sp` without its control section | the same | v_gate, v_out, alpha_n and G |

The searches run on the extraction, because the mismatch run that the model is compared with
does, and the wiring and coupling capacitance of the drawn cell move alpha, A and the
StrongARM's decision. The extraction's instances are named X0 to X58 and each finger is its own
instance, so `model/devices.py` takes the cell's level from `spice/sense_amp.spice` and its parts
from the netlist, names each part's inner net as the extraction does (`xlatch_drainp`), and
matches every schematic device to the extracted devices of the same model, length, gate, bulk and
channel nets. The fingers' widths must add up to the schematic's. Extracted devices whose drain,
gate and source share one net are the layout's dummies and are left out. Any other device that
matches nothing fails the run. The threshold step is an `alter` of `delvto` on each finger of the
device, made again after each `reset` of the search.

Each search is the binary search of `benches/offset.sp` on the cell current of the read under
test, bracketed by +-1 uA (about +-16 mV of bitline signal), with 10 steps, which close it to
2 nA, about 30 uV of bitline signal.
The device searches start once the nominal search is done. Each device is first run at both
ends of the nominal's last bracket. Where both decisions are the nominal's, the device's flip
lies in that bracket, which its own search would have closed on with the same two runs, and the
search stops there. Otherwise the whole search follows. At tt this took 306 runs in place of 390,
with every figure equal in the six digits printed (`signoff sim signoff/bamvel.toml model
--corner tt` before and after, on the design of that time). On the present design it took 350
runs in place of 410 at tt. Sensitivities under about 0.002 at the gates or 0.006 at the
StrongARM's inputs are below that resolution. DOUT is counted against half the supply 10.9 ns after the read starts, as in `benches/offset.sp`
(`doc/notes/model-cold-decisions.md`). A 20 mV and a -10 mV step on the StrongARM's pair and
cross-coupled NMOS gave the slope of the 10 mV step within 1.5 % at tt. The bench fails, and
prints no figure, when ngspice reports an error or a failed measurement, when a search never
changes its decision or its decisions cross, when a printed line is not all numbers, or when the
device match fails.

The mismatch of the mux, the precharge, the set-reset latch and the testbench's kit cells is not
in the model, although the mismatch run includes it. The StrongARM's own noise is not in the
noise figure. The VPP capacitors are plain capacitors in the extraction and have no mismatch in
either run.

## Running the model

To run the bench at one corner:

    signoff sim signoff/bamvel.toml model --corner tt -j 1 --out build/runs/model.model

It runs eight ngspice processes at a time, prints each deck's start and end, then each device's
sigma, sensitivity and share, and finally its figures:

| Figure | Meaning |
|---|---|
| `sigma_mv` | sigma_os, the figure of the row `model_offset` |
| `switches_mv`, `preamplifier_mv`, `latch_mv` | each group's part of sigma_os at the bitline |
| `preamplifier_gate_mv`, `latch_input_mv` | the preamplifier's part at its gates and the StrongARM's at its inputs |
| `alpha`, `gain` | alpha and A at SAE |
| `mean_mv` | mu, the nominal flip |
| `noise_mv` | sigma_n |
| `swing_1e9_mv` | the least swing whose worse polarity errs once in 10^9 reads |

In `make error-rate` its runs took 296 to 382 s a corner, 382 s at tt. `make error-rate` runs the bench at the five locked
corners and then `model/error_rate.py`, which writes the table below and the plot.

## Results

At tt on the extraction (`make error-rate` on ec462d5, folder `build/runs/error-rate/spec/model/tt`)
alpha is 0.794 and A is 2.40. The devices with a share of more than 0.1 mV are:

| Device | Group | sigma_vth (mV) | Sensitivity | Share (mV) |
|---|---|---|---|---|
| `xlatch.xinp`, `xlatch.xinn` | latch | 4.88 | +0.836, -0.829 | 4.08, 4.05 |
| `xlatch.xnp`, `xlatch.xnn` | latch | 11.21 | +0.115, -0.109 | 1.28, 1.22 |
| `xlatch.xpp`, `xlatch.xpn` | latch | 15.12 | +0.012, -0.012 | 0.18, 0.18 |
| `xpreamp.xinp`, `xpreamp.xinn` | preamplifier | 4.07 | +0.163, -0.163 | 0.67, 0.67 |
| `xpreamp.xloadp`, `xpreamp.xloadn` | preamplifier | 6.63 | +0.044, -0.044 | 0.29, 0.29 |
| `xpreamp.xhelpp`, `xpreamp.xhelpn` | preamplifier | 7.65 | +0.034, -0.031 | 0.26, 0.24 |
| `xpreamp.xazpn`, `xpreamp.xaznn` | switches | 9.96 | -0.021, +0.023 | 0.21, 0.23 |
| `xpreamp.xdumpn`, `xpreamp.xdumnn` | switches | 14.09 | +0.016, -0.016 | 0.22, 0.22 |

Sensitivities are in volts per volt of threshold, and shares in mV at the node of the device's
group. The auto-zero leaves 0.16 of a preamplifier pair device's threshold step at the gates. The
StrongARM's input offset of 6.02 mV is divided by alpha times A, 1.90. Referred to the bitline,
the switches give 0.57 mV, the preamplifier 1.37 mV and the StrongARM 3.16 mV, so the StrongARM
sets the offset.

The model against the 50-sample mismatch run of the offset row on the same extraction
(`signoff sim signoff/bamvel.toml offset --corner C --samples 50` on ec462d5, which draws the
samples of `signoff run`):

| Corner | Model (mV) | Mismatch run (mV) | Model over run | alpha | A | Switches (mV) | Preamplifier (mV) | StrongARM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.49 | 3.72 | -6.0 % | 0.794 | 2.40 | 0.57 | 1.37 | 3.16 |
| ss_cold | 4.02 | 4.41 | -8.8 % | 0.800 | 1.59 | 0.48 | 1.52 | 3.69 |
| ff_hot | 3.57 | 3.78 | -5.5 % | 0.792 | 2.62 | 0.69 | 1.50 | 3.17 |
| sf_cold | 4.04 | 4.36 | -7.4 % | 0.803 | 1.70 | 0.60 | 1.49 | 3.71 |
| fs_hot | 4.25 | 4.55 | -6.7 % | 0.794 | 1.93 | 0.58 | 1.65 | 3.87 |

The model reads 5 to 9 % under the run at every corner. The run also holds the mismatch of the
mux, the precharge, the set-reset latch and the bench's kit cells, which the model leaves out,
and a spread of 50 samples has a sampling error of about 10 %. At tt the goal
`model_agreement_pct` is |3.494 / 3.716 - 1|, 6.0 %, against its bound of 25 %.

The gain A at SAE is lower than on earlier designs (2.40 at tt against 3.61 on the drawn column
below), because the read under test is a cell current over the whole WL_EN window, as in
`benches/offset.sp`, so the signal reaches the preamplifier later than the charge step of earlier
benches did (doc/notes/full-swing-recovery.md).

## Read error against swing

![Read error against swing](../plots/read_error.png)

| Corner | Offset sigma (mV) | Noise (mV) | Mean offset (mV) | P at 20 mV | P at 30 mV | P at 40 mV | P at 60 mV | Swing for 1e-9 (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.49 | 0.67 | -0.33 | 1.6e-08 | 3.8e-17 | 3.7e-29 | 2.1e-63 | 21.7 |
| ss_cold | 4.02 | 0.57 | -0.30 | 6.0e-07 | 1.2e-13 | 6.6e-23 | 2.6e-49 | 24.6 |
| ff_hot | 3.57 | 0.81 | -0.62 | 6.1e-08 | 5.2e-16 | 2.9e-27 | 2.1e-59 | 22.6 |
| sf_cold | 4.04 | 0.57 | -0.18 | 5.9e-07 | 1.3e-13 | 8.2e-23 | 5.4e-49 | 24.6 |
| fs_hot | 4.25 | 0.78 | -0.05 | 1.9e-06 | 2.0e-12 | 1.1e-20 | 3.8e-44 | 25.9 |

The table and the plot are from `make error-rate` on ec462d5, which took 29 minutes with
`signoff sim ... -j 1` and eight ngspice processes in the bench. By offset and noise alone a
swing of 26 mV reads with fewer than one error in 10^9 at every corner. The model covers offset
and noise only; the `read_40mv` stretch row, run without mismatch, also holds the decision's
timing.

## Earlier designs

On the first landed design, whose runs started from a write, the model against the 50-sample
mismatch runs on the same extraction (`doc/notes/offset-margin.md`) was:

| Corner | Model (mV) | Mismatch run (mV) | Model over run | alpha | A | Switches (mV) | Preamplifier (mV) | StrongARM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.52 | 3.54 | -0.5 % | 0.801 | 3.52 | 0.61 | 2.25 | 2.64 |
| ss_cold | 3.86 | 3.58 | +7.8 % | 0.812 | 2.44 | 0.34 | 2.63 | 2.80 |
| ff_hot | 3.67 | 3.76 | -2.3 % | 0.801 | 3.77 | 0.67 | 2.18 | 2.88 |
| sf_cold | 3.74 | 3.49 | +7.1 % | 0.814 | 2.62 | 0.33 | 2.49 | 2.76 |
| fs_hot | 4.34 | 4.36 | -0.5 % | 0.803 | 2.90 | 0.63 | 2.64 | 3.38 |

The mismatch run at tt was repeated on this extraction with `signoff sim signoff/bamvel.toml
offset --corner tt -j 1` (3.536 mV over 50 samples, mean +0.08 mV, against a nominal flip of
+0.28 mV in the model), and the other corners are those of `signoff run
signoff/bamvel.toml`. At tt the goal `model_agreement_pct` is then |3.520 / 3.536 - 1|, 0.5 %,
against its bound of 25 %. The sampling error of a sigma from 50 samples is about 10 %, so the
differences at the cold corners are within about one such error.

`make error-rate` was run three times. The first run gave no figure at ss_cold and sf_cold
(`doc/notes/model-cold-decisions.md`). The second gave every corner, but that version of the
model, with the preamplifier's shares taken at SAE, was up to 32 % high at the cold corners
(`doc/notes/model-preamplifier-shares.md`). The figures of the first landed design are from the
third run, after both fixes, which took 11 min 54 s with `signoff sim ... -j 1` and two ngspice processes in the
bench, 134 to 155 s of runs a corner.

### With the idle and reset states

With the preamplifier kept on in idle, the output equalizer and the offset bench's worst start state (a
read, then one idle cycle; doc/notes/idle-and-reset.md), `make error-rate` on 8c34bc9 gave the
figures below, against the mismatch run of `.ci/run` on a clean clone of the same commit. It took
23 min 35 s with `signoff sim ... -j 1`.

| Corner | Model (mV) | Mismatch run (mV) | Model over run | alpha | A | Switches (mV) | Preamplifier (mV) | StrongARM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.70 | 3.67 | +0.9 % | 0.804 | 2.94 | 0.36 | 1.24 | 3.47 |
| ss_cold | 4.18 | 4.11 | +1.8 % | 0.815 | 1.98 | 0.20 | 1.44 | 3.92 |
| ff_hot | 4.19 | 4.13 | +1.4 % | 0.804 | 3.22 | 0.44 | 1.33 | 3.95 |
| sf_cold | 3.98 | 3.91 | +1.7 % | 0.818 | 2.14 | 0.21 | 1.27 | 3.76 |
| fs_hot | 4.84 | 4.74 | +1.9 % | 0.806 | 2.41 | 0.54 | 1.83 | 4.45 |

The preamplifier's share fell from 2.25 to 1.24 mV at tt, because the equalizer removes the
preamplifier's own output offset before each wordline, and the StrongARM's share rose from 2.64 to
3.47 mV, as the gain at SAE that divides it fell from 3.52 to 2.94. The cause of that fall was not
isolated. The StrongARM now sets the offset at every corner.

### On the drawn column

With every analog block drawn, the preamplifier 1.5 times as wide (doc/notes/offset-margin.md)
and the device probes above, `make error-rate` on aa1f014 gave the figures below, against the
mismatch run of `.ci/run` on a clean clone of the same commit. Its model runs took 335 to 567 s a
corner with eight ngspice processes, the first ones while `make crossings` shared the machine.

| Corner | Model (mV) | Mismatch run (mV) | Model over run | alpha | A | Switches (mV) | Preamplifier (mV) | StrongARM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.01 | 3.33 | -9.6 % | 0.782 | 3.61 | 0.41 | 0.92 | 2.83 |
| ss_cold | 3.21 | 3.62 | -11.2 % | 0.794 | 2.51 | 0.16 | 1.00 | 3.05 |
| ff_hot | 3.45 | 3.77 | -8.3 % | 0.782 | 3.85 | 0.45 | 1.02 | 3.27 |
| sf_cold | 3.18 | 3.55 | -10.6 % | 0.797 | 2.66 | 0.19 | 0.93 | 3.03 |
| fs_hot | 3.83 | 4.22 | -9.1 % | 0.785 | 2.96 | 0.53 | 1.28 | 3.57 |

The model now reads 8 to 11 % under the mismatch run at every corner, where it read 1 to 2 %
over it before the column was drawn. The cause was not isolated. The run also holds the mismatch
of the mux, the precharge, the set-reset latch and the bench's kit cells, which the model leaves
out. The agreement row, at most 25 %, is met at 9.6 % at tt.

## Planted fault

`tests/faults/small_latch_pair.patch` draws the StrongARM's input pair at the kit's minimum size,
two fingers of 0.42 by 0.15 um where 5 by 0.25 um is meant, in both `spice/strongarm.spice` and
`layout/sense_amp.py`. Its `[[fault]]` entry in `signoff/bamvel.toml` rebuilds the layout and expects
`spec:model_offset` to fail. The patch was applied to a copy of the project, where `make layout`
built the cell and `signoff run signoff/sense_amp.toml --only lvs` passed. In that copy
`signoff sim signoff/bamvel.toml model --corner tt -j 1` on ec462d5 gave 8.22 mV, a missed row,
with each pair device's sigma at 15.37 mV and a sensitivity of 0.751, so that the StrongARM's
input offset rose from 6.02 mV to 16.32 mV. On the clean project `make error-rate` gave 3.49 mV
at tt.

On an earlier design, with the pair at 4 by 0.25 um, `signoff run signoff/bamvel.toml --only
faults -j 2 --out build/signoff/model-faults` applied the patch, rebuilt the layout and ran
`model_offset` on the faulted copy to 6.33 mV, a failed row. The check itself ended in ERROR for both faults, because the clean spec run that it makes
first, with one job, had not finished after 60 minutes. That run had reached the `read` bench
and not yet run the `model` bench, so the faults check did not compare the two runs itself. In the whole
`signoff run signoff/bamvel.toml` of `.ci/run` on a clean clone of ec462d5, whose clean pass is its
own spec run, the faults check passed with all three faults caught, this one by `model_offset` at
8.22 mV.
