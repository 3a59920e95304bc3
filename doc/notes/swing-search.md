# Wordline swing search

## Seen

The first search, a secant on the wordline width, bounced between 25 mV and 130 mV for six of
its ten steps at tt. With the width held, the swing of the second read also changed by 9 mV
when the first read's width changed.

## Cause

In the `delay` bench at tt the cell builds 60 mV in about 62 ps of wordline, close to the wordline's own edge, so the
swing rises by about 6 mV/ps and a secant step overshoots. The bitline differential at SAE also
held a few millivolts that reach the floating bitlines through Cs while the auto-zero loop
settles after the previous read.

## Fix

The search keeps a bracket of widths below and above the target and steps by regula falsi held
10 % inside it. The swing is taken as the change of the cell-side differential from the wordline's
start to SAE, which is what the cell develops. The short wordline is left as it is for now; a
longer access device would lower the read current and lengthen the pulse.

## Wordline of the searched reads

The searched wordline pulses are short. In the clean run that `signoff run signoff/bamvel.toml --only faults`
makes before it applies the fault, the `read` bench at 60 mV settled on widths of 56 ps at ff_hot, 64 ps at sf_cold, 70 ps at tt, 93 ps at ss_cold and
129 ps at fs_hot, measured at the source from the start of its 50 ps rising edge. A 16-cell
bitline of about 13 fF and a cell current of tens of microamps make 60 mV within that time, so the
wordline spends most of the pulse on its edges and may not reach VDD. The `read`, `delay`,
`kickback` and `energy` figures are for such a pulse. The `function` and `pattern` benches read
with the sequencer's own WL_EN window, 2.0 T to 2.5 T, at every corner for `function`, which is
the full-window read.
