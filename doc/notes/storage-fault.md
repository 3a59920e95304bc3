# Planted storage-capacitor fault after the drawing

## Seen

`signoff run signoff/bamvel.toml --only faults` ended in SIGNOFF FAIL with "patch exited with 1:
1 out of 1 hunk FAILED" for `tests/faults/half_storage_capacitor.patch`.

## Cause

The patch netlists the capacitor from 12 fingers by editing the values in `spice/vppcap.spice`,
which is now the drawn capacitor's box with its pins only. The capacitance now comes from the
layout's extraction, so the slip it stands for can only be made in `layout/draw.py`.

## Fix

None in the project yet; the patch and its `[[fault]]` entry are kept. A layout slip of the same
size was tried on a scratch build that is not kept: the capacitor drawn in met1 and met2 only
(`PLATE_LAYERS = (MET1, MET2)` and `STACK = ((VIA1, 0.15),)`), as if met3 and met4 were freed for
routing over it. The `capacitor` bench read 38.0 fF per side, above the 25 fF of
`storage_capacitance`, and `noise` at fs_hot gave 1.346 mV against at most 1.2 mV (0.989 mV with
the capacitor as drawn). Drawing fewer fingers instead is no use as a fault, because the spine
then no longer reaches the switch row's stubs and the script's routing check stops the build.
