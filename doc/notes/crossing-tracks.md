# Clock coupling onto crossing tracks

## Seen

The first extraction of `sense_amp` had SAE coupled by 1.73 fF to `outn` and by 0.16 fF to
`outp`, AZ by 0.42 fF and 1.29 fF, and AZ by 1.13 fF to `latchn` against 0.45 fF to `latchp`.
The gate nodes themselves were within 11 aF of each other.

## Cause

The helpers' gates and the StrongARM pair need both preamplifier outputs on both sides of the
axis, so `outp` and `outn` run the width of the latch-input channel on two tracks. One of them lay
next to the SAE track and the other next to PA_EN. The latch outputs cross in the same channel, and
only `latchn` lay next to an AZ track. The StrongARM pair, drawn as A B B A, also left `outp`
nearer the dummies and the latch tail than `outn`.

## Fix

Every pair of crossing tracks is drawn as exact mirror images, and the tracks on either side of
the pair are mirror images of each other: AZ, PA_EN and SAE are drawn twice in the latch-input
channel, around `outp` and `outn`, and AZ once more above `latchp`. The StrongARM pair lies as
A B | A B, so the whole cell, the capacitors apart, mirrors with p and n nets exchanged. A
difference of 29 aF from SAE on the outputs remained, because `outp` took one stub from below and
two from above while its track lay below `outn`'s. Every stub and link that lands on one track of
a crossing pair now runs on past the other track (doc/notes/equalizer-placement.md), and with
the equalizer stacks drawn the outputs differ by 4.3 aF from SAE (doc/layout.md).
