# Recovery from a full-swing read

## Seen

A read whose wordline stays on for the whole WL_EN window splits the bitlines by 0.6 V or more.
When the read under test followed such a read, the offset and kickback rows failed at fs_hot on
the design landed before this change. `signoff sim signoff/bamvel.toml offset --corner fs_hot
--samples 50` gave an offset sigma of 11.54 mV, with a mean of +10.80 mV after a read of 1 and
-8.78 mV after a read of 0, and `signoff sim signoff/bamvel.toml kickback --corner fs_hot` gave
14.6 mV. Without mismatch (`--samples 0 --at alternate=0 --at prior_data=1,0 --at idle=1,0`) the
threshold at fs_hot was +9.49 / -9.94 mV after one idle cycle and -5.08 / +4.83 mV back to back.

The benches had missed it because the previous read of the offset bench carried a 60 mV charge
step of one sign, and the kickback bench measured from SAE only.

## Cause

The Cs plate of the discharged line follows its bitline down through the isolation PMOS, and the
floating gate behind it drops by about 0.5 V at fs_hot. The precharge restored the plate from
4.0 T through the mux and the isolation PMOS, so just before AZ closed at 4.5 T the plate was
still 0.15 V (fs_hot) to 0.46 V (ss_cold) below VDD, and the preamplifier's outputs, saturated by
the read, were 0.59 V apart at fs_hot (the whole path with the sequencer, nominal). Closing AZ put both on the gates,
and the loop, with a time constant of 2.2 ns at fs_hot, left a few millivolts of that when AZ
opened again 2 T later. That remainder is stored with the sign of the previous data, and the loop
still settling after PRE_N rises moves the floating bitlines through Cs, which is the kickback.

A second cause shows back to back, where AZ stays open. At ff_hot the plate fell to 0.77 V and
the gate to -0.12 V, while the output on the same side sat near VDD. The lvt auto-zero switches
then conduct: on the schematic at ff_hot the NMOS half carried 1.56 fC into the gate and the PMOS
half 0.41 fC, which moved the stored difference by 11.5 mV.

## Attempts

Each line is one change on top of the line before, extracted unless marked, with the nominal
threshold after a full-swing read of 1 / of 0 in mV, from `signoff sim ... offset --samples 0
--at alternate=0 --at prior_data=1,0 --at idle=1,0` in a copy of the project.

| Attempt | Change | fs_hot, one idle cycle | ff_hot, back to back | ss_cold, back to back |
|---|---|---|---|---|
| landed | | +9.49 / -9.94 | not run | not run |
| 1 | ISOLATE high from 4.0 T of a read to 0.5 T of the next, keepers 2 um, equalizer 2 um | +3.59 / -4.10 | not run | -1.93 / +1.41 |
| 2 | 1 with the equalizer at 1 um and AZ closing at 5.0 T | +2.09 / -2.59 | +3.24 / -3.74 | -1.93 / +1.41 |
| 3 | 1 with AZ closing at 5.0 T | -0.13 / -0.13 | +2.73 / -3.48 | -1.92 / +1.41 |
| 4 | 3 with a plate clamp and standard-threshold PMOS auto-zero switches | -0.37 / -0.12 | -0.62 / +0.12 | -2.15 / +1.39 |

Attempt 1 with 1 um keepers gave -3.26 / +2.22 mV at ss_cold back to back and 4 um keepers
-2.88 / +1.88 mV, against -2.96 / +1.93 mV with 2 um (each with a 4 um equalizer). On the
schematic at ff_hot, back to back, attempt 3 gave +17.2 / -17.2 mV, an hvt isolation PMOS
+7.1 / -7.1 mV, auto-zero NMOS switches of 4 by 0.3 um +4.2 / -4.2 mV, a plate clamp alone (an
NMOS from VDD) +3.6 / -3.6 mV, standard-threshold PMOS switches alone +14.7 / -14.8 mV, and a clamp
with those switches within 0.15 mV either way, with the NMOS clamp and with a diode-connected PMOS
clamp of 1 um or 0.42 um.

With attempt 4 the 50-sample runs at fs_hot gave 4.95 mV after one idle cycle and 4.70 mV back
to back, and the model of `model/bench.py`, which sums each device's sensitivity times its
threshold sigma, put the expected sigma at 5.27 mV (`signoff sim signoff/bamvel.toml model
--corner fs_hot`). The cell current of the new bench flows over the whole WL_EN window, so the
signal reaches the latch later than the old charge step did and meets a preamplifier gain of
only 1.96 at SAE, and the StrongARM's own offset (7.72 mV at its input) sets most of the residual.
A 4 um equalizer gave 4.49 mV on 50 samples but 5.80 mV in the model, because it loads the
outputs: every change of the layout renumbers the extracted devices and so redraws every
device's mismatch, and the two 50-sample runs do not compare the designs. The model does. On
the netlist of attempt 5, 50 samples at tt had a realised spread of the StrongARM pair's threshold
difference of 6.27 mV against the kit's 7.72 mV, and each sample's offset followed the sum of the
model's sensitivities times its own threshold draws within 1.05 mV rms (24 samples).

| Attempt | Change from attempt 4 | Model sigma at fs_hot (mV) | Energy at tt (pJ) |
|---|---|---|---|
| 4 | | 5.27 | 0.960 |
| 5 | 4 um equalizer | 5.80 | 0.960 |
| 6 | StrongARM pair 8 by 0.25 um, cross-coupled NMOS 2 by 0.3 um | not run | 1.016 |
| 7 | pair 6 by 0.25 um, cross-coupled NMOS 2 by 0.3 um, keepers 0.84 um | 3.89 | 0.984 |
| 8 | pair 5 by 0.25 um, cross-coupled NMOS 2 by 0.3 um, keepers 1.5 um | 4.13 | 0.984 |
| 9 | 8 with the pair at 4 by 0.25 um, cross-coupled NMOS 2 by 0.15 um and keepers 2 um | not run | not run |
| 10 | 8 with cross-coupled NMOS 2 by 0.15 um | 4.25 | 0.978 |

Back to back at fs_hot the thresholds after a 1 and after a 0 lay 3.1 mV apart with the 0.84 um
keepers of attempt 7 and 1.8 mV apart with the 1.5 um keepers of attempt 8, whose plates are back
at VDD sooner. The cross-coupled NMOS of 1 by 0.15 um had given half of the latch's input offset.
Attempt 8 met every row in `.ci/run` on a clean clone of 2126866 but missed the 40 mV stretch row
`read_40mv`, which had held: at ss_cold two reads of 0 back to back after a 1 read 1, because the
2 by 0.3 um NMOS slowed the decision (0.90 ns at ss_cold in `delay`) and DOUT was still moving at
the bench's check, 2 ns after the clock edge that raises SAE. Attempt 9 missed `read_40mv` as
well. Attempt 10 read every 40 mV read right at every corner, with a decision delay of 0.86 ns at
ss_cold, in `.ci/run` on a clean clone of ec462d5, where every configuration ended in SIGNOFF
PASS with the offset row at 4.55 mV (fs_hot) and kickback at 1.98 mV (fs_hot).

## Fix

Attempt 10 is the design.

- ISOLATE is low only from 0.5 T to 4.0 T of a read, and the plate keepers are 1.5 um, so both
  plates are back at VDD before AZ closes or the next read of a run starts.
- AZ closes at 5.0 T of the last read of a run, so the 2 um output equalizer has shorted the
  outputs for a whole cycle before the loop closes.
- A 0.42 um diode-connected PMOS holds each plate within about a PMOS threshold of VDD, so the gate
  stays above ground, and the PMOS halves of the auto-zero switches and their dummies have the
  standard threshold, so an output near VDD does not leak into a floating gate.
- The StrongARM's input pair is 5 by 0.25 um and its cross-coupled NMOS 2 by 0.15 um.
- The noise bench held the floating gates' operating point by the switches' leakage, which the
  standard-threshold PMOS halves changed: its amplify-phase gain at fs_hot fell from 5.9 to 0.04.
  The bench now holds each gate at its auto-zero level through a noiseless 1 GOhm.
- The model's gain deck steps the cell current by 0.16 uA (about 2.6 mV). A 2.5 uA step
  compressed the gain at SAE and put the latch's share 4 % high.

With the fix, without mismatch (`signoff sim signoff/bamvel.toml offset --corner C --samples 0
--at alternate=0 --at prior_data=1,0 --at idle=1,0`), the threshold after a full-swing read of 1 /
of 0 is, in mV:

| Corner | One idle cycle | Back to back |
|---|---|---|
| tt | -0.38 / -0.13 | -0.38 / -0.13 |
| ss_cold | -0.38 / +0.13 | -1.15 / +0.64 |
| ff_hot | -0.63 / +0.12 | -0.63 / +0.12 |
| sf_cold | -0.13 / -0.13 | -0.13 / -0.13 |
| fs_hot | -0.13 / -0.37 | -1.13 / +0.64 |

The search resolves 0.25 mV. Back to back at ss_cold and fs_hot the threshold moves by 1.8 mV
with the previous value, where the StrongARM regenerates slowly and the set-reset latch's state,
coupled into the StrongARM's outputs, tips a marginal decision towards the previous value.

## Start state

Offset sigma over the row's 50 samples, the previous value alternating with the seed
(`signoff sim signoff/bamvel.toml offset --corner C --samples 50`, and `--at idle=0` for back to
back):

| Corner | One idle cycle (mV) | Back to back (mV) |
|---|---|---|
| tt | 3.72 | 3.38 |
| ss_cold | 4.41 | 3.85 |
| ff_hot | 3.78 | 3.50 |
| sf_cold | 4.36 | 3.78 |
| fs_hot | 4.55 | 4.37 |

One idle cycle is the worse start state at every corner, so the bench starts from a full-swing
read of either value and one idle cycle.
