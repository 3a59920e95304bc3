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

With attempt 4, 50 samples at fs_hot gave an offset sigma of 4.95 mV after one idle cycle and
4.70 mV back to back. The same bench started from reset gave 4.80 mV, and the landed circuit
started from reset gave 5.72 mV: the cell current of the new bench, one-sided over the WL_EN
window, reaches the latch later than the old bench's charge step and meets less preamplifier
gain at SAE (1.90 at fs_hot in the model's run). A 4 um equalizer clears the outputs sooner and
took the sigma at fs_hot after one idle cycle to 4.49 mV.

## Fix

- ISOLATE is low only from 0.5 T to 4.0 T of a read, and the plate keepers are 2 um, so both
  plates are back at VDD by about 4.4 T while the precharge restores the bitlines alone.
- AZ closes at 5.0 T of the last read of a run, so the 4 um output equalizer has shorted the
  outputs for a whole cycle before the loop closes.
- A 0.42 um diode-connected PMOS holds each plate within about a PMOS threshold of VDD, so the gate
  stays above ground, and the PMOS halves of the auto-zero switches and their dummies have the
  standard threshold, so an output near VDD does not leak into a floating gate.
- The noise bench held the floating gates' operating point by the switches' leakage, which the
  standard-threshold PMOS halves changed: its amplify-phase gain at fs_hot fell from 5.9 to 0.04.
  The bench now holds each gate at its auto-zero level through a noiseless 1 GOhm.

With the fix, without mismatch, every corner's threshold moves by about 1 mV at most with the
previous value after one idle cycle. Back to back it moves by 0.75 mV at ff_hot and fs_hot and by
4.8 mV at ss_cold (+1.90 / -2.91 mV), where the StrongARM regenerates slowly and the set-reset
latch's state, coupled into the StrongARM's outputs, tips a marginal decision towards the
previous value. The preamplifier's state before the wordline is the same after either value there,
within 0.05 mV.

## Start state

Offset sigma over the row's 50 samples, the previous value alternating with the seed
(`signoff sim signoff/bamvel.toml offset --corner C --samples 50 --at idle=1,0`):

| Corner | One idle cycle (mV) | Back to back (mV) |
|---|---|---|
| tt | 3.50 | 3.22 |
| ss_cold | 4.06 | 4.36 |
| ff_hot | 4.18 | 3.80 |
| sf_cold | 4.01 | 3.54 |
| fs_hot | 4.49 | 4.11 |

One idle cycle gives the row's worst corner figure, so the bench starts from a full-swing read of
either value and one idle cycle. Back to back is worse at ss_cold alone, and stays under the
row's figure there.
