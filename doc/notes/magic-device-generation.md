# Devices from Magic's generators

## Seen

With two `magic::gencell` calls in one scratch cell of a batch Magic session, the second call
printed "The box is in cell sky130_fd_pr__nfet_01v8_..., not in the edit cell" and the first
device was missing from the GDS that followed. The scratch cell also held stray well and implant
shapes.

## Cause

`gencell` leaves the box and the selection inside the device that it has just made, so the next
call works relative to that device instead of the scratch cell.

## Fix

`layout/common.py` loads a new wrapper cell for each device, sets the box to the origin, generates
the device and writes the wrapper to its own GDS file. It then reads each file back with gdstk
and keeps only the one device cell that the wrapper references.
