# DIN coupling into the sense bitlines through the stack node

## Seen

The first drawing of `wdriver` passed DRC and LVS, but in `benches/write.sp` a 60 mV read split
moved by 1.57 mV at tt while DIN toggled with WE low, against at most 1 mV. With DIN held still,
or with the driver taken out, the split moved by less than 1 uV.

## Cause

When a DIN edge turns a data device off, its stack node floats, and the gate-drain capacitance
of that device kicks it from 0 to about -0.18 V. The extraction held 0.33 fF between each sense
bitline and its own stack node, mostly the SBL port stub beside the stack link in the gap between
the enable and data rows. Each edge turns one data device off and the other on, so the two sense
bitlines moved in opposite directions and the kicks added up in the split. With the coupling
capacitors set to zero, the split moved by only 0.04 mV. Shortening the port to nothing still
left 0.17 fF in the enable device's own straps and the stack link, so layout alone could not
give margin.

## Fix

`spice/wdriver.spice` adds a WE inverter and a clamp NMOS on each stack node (`xclamp_sbl`,
`xclamp_sblb`, the same 1/0.15 um device as the stack), which hold both stack nodes at VSS while
WE is low and are off through a write. `layout/wdriver.py` places the clamps in the data row and
keeps the SBL port short. The driver now moves the split by 0.05 to 0.10 mV over the corners.
