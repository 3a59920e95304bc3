# Idle gaps, reset and reads back to back

## Seen

The landed sequencer lowered PA_EN in idle and through reset, with AZ closed after a write, so the
diode loads pulled both gates towards VDD less a PMOS threshold, and the next read's 1.5 T
auto-zero window could not bring them back at the cold corners. The design review (finding 30 of
`doc/design_review.rst`) gives the offsets that its runs of the landed `offset` bench showed from
such states, up to a mean of +33.6 mV at ss_cold after a write and a long idle. The landed benches
started every read from a write with PA_EN high, which only back-to-back traffic gives, and the
first read after reset in `read` came 1.5 cycles after PA_EN first rose.

## Attempts

Every offset figure below is the mean and sigma over the same 50 samples with the tool's seeds,
from `signoff sim signoff/bamvel.toml offset --corner C --samples 50` with the start state set by
`--at`, on the extracted mux and sense amplifier of the named attempt. A read before the read under
test carries about 60 mV of bitline signal of one sign (source step 0.9 V).

| Attempt | Change | Worst state found | Result |
|---|---|---|---|
| 1 | PA_EN high outside reset, AZ closed in idle, AZ closing at 4.0 T after every read as before | a read right before | ss_cold +20.05 mV mean, 4.19 mV sigma; sf_cold +17.68 mV, 4.05 mV |
| 2 | 1 with an output equalizer (one NMOS between the preamplifier's outputs) from 4.0 T to 4.5 T and AZ closing at 4.5 T | a read right before | ss_cold +1.14 mV, 6.28 mV, against +0.81 mV, 4.80 mV after a write |
| 3 | 2 with AZ closing at 5.0 T, the equalizer to 4.5 T or to 5.0 T | a read right before | ss_cold 7.22 mV and 7.80 mV sigma |
| 4 | 2 with AZ left open through back-to-back reads | a long idle | ss_cold 3.55 mV sigma after a read, 4.81 mV after a long idle |
| 5 | 4 with the equalizer moved to 1.5 T to 2.0 T of every read, guarded by the inverse of AZ, 0.5 um devices | a read right before, at fs_hot | fs_hot -8.06 mV, 4.53 mV; ss_cold -1.77 mV, 3.39 mV |
| 6 | 5 with the equalizer high whenever a read is not amplifying (2.0 T to 4.0 T), 1 um devices | a long idle | fs_hot +0.23 mV, 4.85 mV after a long idle and -0.09 mV, 4.40 mV after a read |

Attempt 1 moved the problem rather than removing it. A read leaves the preamplifier's outputs about
0.2 V apart, held there by the latched StrongARM and by the cross-coupled helpers. Closing AZ at
4.0 T puts that difference on the gates, and the loop, whose time constant is about 2 ns at
ss_cold (165 fF of gate node over the pair's transconductance), removes only part of it in 1.5 T.
Attempt 2 shorted the outputs before AZ closed, which removed the mean, but the loop then had 1 T
to settle from the disturbance of the equalizer's and the latch's release, and each sample's
offset grew by about 1.27 times its value after a write (the regression of the 50 samples, with
1.54 mV left over). A window of 0.5 T (attempt 3) was worse again.

Attempt 4 kept the offset stored at the first read of a run and did not refresh it between reads.
Once the bitlines are precharged and the outputs shorted, every node coupled to the floating gates
is back where it was when AZ opened, so the gates return to their stored levels. It also showed why
a run of reads gave a lower sigma than a read after idle: at the next decision the shorted outputs
had not yet crept back to the preamplifier's own output offset, which the input storage leaves at
the outputs in full. Attempt 5 therefore shorted the outputs just before every wordline as well.
At fs_hot its 0.5 T pulse did not clear outputs that the helpers held latched at about 0.2 V after
the previous decision, so the mean moved by 8 mV. Attempt 6 keeps the outputs shorted from the end
of each decision to 2.0 T of the next read. From a long idle at fs_hot the equalizer's size
mattered too: 5.14 mV with 0.5 um devices (attempt 5), 4.85 mV with 1 um (attempt 6) and 4.86 mV
with 2 um, so the design uses 1 um.

Attempt 1 ran on the landed layout, attempts 2 to 4 on a layout with one equalizer NMOS drawn in
each half and the timing changed in the bench alone, and attempts 5 and 6 on hand-edited copies of
that extraction with the equalizer's stacks and sizes. Each added device changes which random numbers the others
draw, so the 50-sample sigma of one state moves with the netlist: the landed bench on the landed
layout gave 3.58 mV at ss_cold with the tool's seeds and 4.18 mV with `--seed 2`, and on the layout
of attempt 2 it gave 4.39 mV and 3.19 mV. Only states of one netlist are compared with each other.

The block benches drove every control through a sky130_fd_sc_hd__inv_1. At ss_cold that cell took
about 1 ns to raise AZ into the switches and the AZ inverter, a third of the window of attempt 2.
The offset bench now drives each control through a buf_4, as the sequencer does.

## Fix

- PA_EN is high at every time, reset included, so the auto-zero loop runs through idle gaps of
  any length, writes and reset.
- AZ is closed in idle and in writes. It opens at 1.5 T of a read and stays open through a run of
  back-to-back reads, closing at the end of the last read of the run (5.0 T since
  doc/notes/full-swing-recovery.md, 4.5 T in the runs of this note).
- An output equalizer, two series stacks of lvt NMOS (EQ and the inverse of AZ) between the
  preamplifier's outputs, shorts them whenever AZ is open and no read is amplifying. EQ is low from
  2.0 T to 4.0 T of a read. The AZ guard keeps the stacks off while the loop is closed, whatever the
  order of the AZ and EQ edges: the AZ switch's PMOS half is off once az_n rises a few hundred mV,
  while the guard needs az_n about a threshold above the outputs.
- Reset first turned the preamplifier off, and the first read after it waited 8 cycles after
  PA_EN rose, so that with its own 1.5 T the loop had more than the 22 ns that `startup` needs
  from a rail at ss_cold. That state read well (the row with the preamplifier off in the table below), but a read
  right after such a reset, without the wait, took 1.54 pJ at tt against 0.71 pJ for a read
  after a read (`energy` with the wait taken out of `scripts/write_benches.py` in a scratch
  copy), and every whole-path bench spent 20 ns of each run on the wait. The preamplifier now
  stays on in reset, so a read may follow reset at once, and only power-up needs RST_N held
  until the loop has settled.

The stored levels float through a run of reads. A hold of 1 us with AZ open after a read, on one
sample of the netlists of attempts 6 (fs_hot) and 5 (ff_hot), moved the gates' common mode by -0.11 mV at fs_hot and by -0.10 mV at ff_hot, and their
difference by under 0.1 uV. The datasheet therefore asks for one idle cycle or a write at least
every 10 us of back-to-back reads.

## Start states

The start states below were run on the drawn cells of the fix, each with
`signoff sim signoff/bamvel.toml offset --corner ss_cold,sf_cold --samples 50` and the state's
`--at` parameters (`prior_read`, `prior_write`, `idle`, and for the reset with the preamplifier
off `after_reset` and `wait` of that version of the bench). Every row but the last was run with
the time step capped at 10 ps, the last with the 40 ps cap of the bench now. A read before
the read under test carries about 60 mV of bitline signal and reads 1.

| Start of the read | ss_cold mean (mV) | ss_cold sigma (mV) | ss_cold mean size plus 3 sigma (mV) | sf_cold mean (mV) | sf_cold sigma (mV) | sf_cold mean size plus 3 sigma (mV) |
|---|---|---|---|---|---|---|
| a read, back to back | -0.41 | 3.65 | 11.38 | -0.30 | 3.55 | 10.95 |
| a write, back to back | +0.04 | 3.96 | 11.91 | +0.08 | 3.82 | 11.54 |
| a read, then one idle cycle | -0.46 | 4.10 | 12.77 | -0.39 | 3.91 | 12.12 |
| a write, then one idle cycle | +0.01 | 3.96 | 11.88 | +0.04 | 3.83 | 11.51 |
| a read, then 8 idle cycles | -0.33 | 4.04 | 12.45 | -0.27 | 3.89 | 11.93 |
| a write, then 8 idle cycles | -0.18 | 3.96 | 12.06 | -0.16 | 3.82 | 11.62 |
| a read, then 12 idle cycles (30 ns) | -0.32 | 4.04 | 12.44 | -0.27 | 3.88 | 11.92 |
| a write, then 12 idle cycles (30 ns) | -0.19 | 3.95 | 12.05 | -0.17 | 3.82 | 11.63 |
| reset with the preamplifier off, then 8 cycles after PA_EN rises | -0.21 | 3.87 | 11.83 | -0.21 | 3.76 | 11.50 |
| reset with the preamplifier on (the design) | -0.18 | 3.96 | 12.05 | -0.16 | 3.82 | 11.61 |

Every mean lies within 0.5 mV of the others, so within the 2 mV design target of the back-to-back
means. A read followed by one idle cycle is the worst by the mean's size plus three sigma, because
AZ then closes at 4.5 T after the run and opens again at 1.5 T of the next read, 2 T later, and
the loop likely settles the disturbance of the last decision only partly in that time. The
start state of the offset bench is now a full-swing read of either value followed by one idle
cycle (doc/notes/full-swing-recovery.md).

## Idle current and energy

With the loop running in idle, the path draws the preamplifier's branch current whenever it is
not reset. The `function` bench prints the mean current from VDD over the last 6 cycles of each of
its two 10-cycle idle gaps, one after four reads and one after four writes. The two agree within
0.1 uA at every corner. The figures are from `.ci/run` on a clean clone of 8c34bc9.

| Corner | Idle current (uA) |
|---|---|
| tt | 29.4 |
| ss_cold | 10.9 |
| ff_hot | 53.9 |
| sf_cold | 11.8 |
| fs_hot | 26.6 |

Energy per read at tt is 0.705 pJ at the row's searched 60 mV swing (the `energy` row in the same
run). With the sequencer's own 1.25 ns wordline window, which takes the selected line 1.37 V down,
the second of two reads costs 0.743 pJ (`signoff sim signoff/bamvel.toml energy_window --corner
tt`). The landed design gave 0.91 pJ (0.912 pJ in a rerun of the landed tree here): its first read
came 1.5 cycles after PA_EN first rose, and the loop was still starting during the read that was
measured.
