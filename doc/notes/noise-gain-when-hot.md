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

# Noise bench with floating bitlines

## Seen

The bench drove each bitline through 20 kOhm, so the bitline's own kT/C, about 0.38 mV at 105 C on
35 fF, fell inside the integrated band. In a read the bitline floats from the release of PRE_N,
and its precharge noise is frozen before AZ opens, so the auto-zero cancels it.

## Fix

Each bitline now hangs on a 1 GOhm drive, whose corner near 5 kHz lies far below the 1 MHz start
of both integrals, so the lines float over the whole band. Alpha and the gain are referred to the
cell-side bitline difference rather than to the drive, which the 1 GOhm resistors attenuate. The
bench repeats both noise analyses with `noisy = 0` on the drive resistors and prints the
difference as `drive_share_mv` on a line of its own.

On the chosen sizes of `doc/notes/offset-margin.md`, `signoff sim signoff/schematic/bamvel.toml
noise --corner C` gives:

| Corner | alpha | Gain to output | Sampled (mV) | Amplify (mV) | drive_share_mv | noise_mv |
|---|---|---|---|---|---|---|
| ff_hot | 0.840 | 8.09 | 0.777 | 0.471 | 0.016 | 0.909 |
| fs_hot | 0.835 | 7.79 | 0.749 | 0.476 | 0.014 | 0.888 |
