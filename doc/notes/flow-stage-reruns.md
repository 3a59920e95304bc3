# Flow stages run again

## Seen

The first version of `scripts/flow_sequencer.sh` called make once for each stage (synth,
floorplan, place, cts, route, finish, drc). The run took 266 s, and the log of the route call
began with the synthesis copy and the floorplan again, although the tools' own times added up to
less than a minute.

## Cause

With `SYNTH_NETLIST_FILES` the flow copies the netlist and the SDC into its results folder in
every call of make, so each call finds the first results newer than the later ones and rebuilds
every stage before the one it was asked for.

## Fix

The script calls make once with the goals `finish drc`, and prints each stage from the flow's
output as it starts. The whole flow now takes about 61 s.
