# Cell footprint setting ignored

## Seen

With `export MATCH_CELL_FOOTPRINT = 0` in `flow/config.mk`, the repair after the clock tree still
ran as `repair_timing ... -match_cell_footprint`, and the floorplan's repair did too.

## Cause

The flow reads the design configuration first and the platform's `config.mk` after it, and the
sky130hd platform sets `MATCH_CELL_FOOTPRINT = 1` with a plain assignment.

## Fix

`flow/config.mk` sets it with `override export`. Timing repair may then change a cell to any drive
strength. On the worst setup path this did not move the slack, because the larger or2 and mux2
cells are no faster there at the slow corner (`doc/notes/flow-setup-slack.md`).
