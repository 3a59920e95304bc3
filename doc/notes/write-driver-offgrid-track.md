# Off-grid tracks in the write driver

## Seen

KLayout's DRC of the first `wdriver` reported four "x.1b : OFFGRID vertex on m1" errors, at the
DIN_N bar between the inverter's devices.

## Cause

The bar was centred halfway between two guard rings, and that midpoint (1.8125 um) is not on the
5 nm grid.

## Fix

`layout/wdriver.py` snaps every track that it places at a midpoint to the 5 nm grid.
