# Planted storage-capacitor fault after the drawing

## Seen

`signoff run signoff/bamvel.toml --only faults` ended in SIGNOFF FAIL with "patch exited with 1:
1 out of 1 hunk FAILED" for `tests/faults/half_storage_capacitor.patch`.

## Cause

The patch netlists the capacitor from 12 fingers by editing the values in `spice/vppcap.spice`,
which is now the drawn capacitor's box with its pins only. The capacitance now comes from the
layout's extraction, so the slip it stands for can only be made in the layout scripts.

## Fix

A layout slip of the same size was first planted: the capacitor drawn in met1 and met2 only
(`PLATE_LAYERS = (MET1, MET2)` and `STACK = ((VIA1, 0.15),)`), as if met3 and met4 were freed for
routing over it. On the 24-finger capacitor the `capacitor` bench read 38.0 fF per side, and
`noise` at fs_hot gave 1.346 mV against at most 1.2 mV. After the noise bench let the bitlines
float and the capacitor grew to 32 fingers of 12.5 um, `signoff run signoff/bamvel.toml` reported
"no item of spec:noise went from pass to fail" for it. The slip's capacitance on the larger
capacitor was not measured.

The fault is now `tests/faults/short_capacitor.patch`, a slipped digit that sets the capacitor's
facing length to 3.5 um where 12.5 um was meant, in the defaults of `layout/vppcap.py` and `layout/sense_amp.py`. Drawing
fewer fingers is no use as a fault, because the spine then no longer reaches the switch row's
stubs and the script's routing check stops the build. `signoff run signoff/bamvel.toml --only
faults` passed with it: `noise` on the faulted extraction gave 1.280 mV at ff_hot and 1.268 mV at
fs_hot, against 0.880 mV and 0.846 mV on the clean one.
