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
