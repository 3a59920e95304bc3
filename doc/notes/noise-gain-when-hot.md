# Noise bench gain at the hot corners

## Seen

The first `noise` bench gave alpha of 0.52 at ff_hot and 0.36 at fs_hot against 0.86 at tt, and
the input-referred noise rose to 2.8 mV.

## Cause

The bench took the bitline-to-gate gain at 1 kHz, the lowest point of its ac sweep. With AZ low
the switches are off, but at 105 C their leakage is large enough to make a corner with Cs near
that frequency, so the gate followed its drain there rather than the bitline.

## Fix

The bench takes alpha and the bitline-to-output gain at 10 MHz, well above that corner and below
the preamplifier's pole. Both noise integrals start at 1 MHz, because auto-zero cancels what
changes little between the offset store and the decision. In `signoff run signoff/bamvel.toml` the hot corners then give an
alpha of 0.85 to 0.86 and noise of 1.19 mV on the schematic, with the bitline loads of `doc/notes/bench-bitline-loads.md`.
