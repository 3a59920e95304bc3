# Cell start states on the extracted column

## Seen

Once `signoff/bamvel.toml` simulated the drawn column, every whole-path bench stopped at its first
line of initial conditions with "IC on non-existent node - xdut.xcolumn.xcell0.q" and ".ic syntax
error" (`signoff sim signoff/bamvel.toml function --corner tt`). In `signoff/column.toml` the
same form, `v(xdut.xcell0.q)`, ran.

## Cause

The flat extraction names a cell's storage node `xcell0_q`. signoff rewrites a schematic name into
the extracted one for a drawn cell that the deck instantiates itself (`xdut.xcell0.q` in the column
bench), but not for one inside a schematic level (`xdut.xcolumn.xcell0.q`, where `xdut` is
`bamvel`). ngspice 45 stops on an initial condition of a node that does not exist, rather than
skipping it.

## Fix

`scripts/write_benches.py` writes the start states with the extracted names,
`v(xdut.xcolumn.xcell0_q)`, which is exactly what the flat netlist holds. The schematic
configuration `signoff/schematic/bamvel.toml` lists the drawn column too, so the same benches run
there.
