# Half-cycle slack of the isolation flop

## Seen

With EQ added and AZ closing at 4.5 T, the flow missed setup by 0.0051 ns at the slow corner
(ss_n40C_1v60 with the 5 % derate). The run was
`signoff sim signoff/bamvel.toml flow --corner tt -j 1 --out /tmp/runs/logic2/flow`, whose folder
was then moved to `/tmp/runs/logic2/flow-before-fix`. Routing, DRC and hold (0.2094 ns) were clean.
The worst endpoint was `isolate_off_fall`, on the half-cycle path from `isolate_off_rise`. The
other four half-cycle paths kept 0.05 to 0.08 ns.

## Cause

`isolate_off_rise` drove its copy and the NAND of ISOLATE, 4.4 fF in all, and took 0.844 ns from
clock to Q. The clock tree had put the flop and its copy on branches that part close to the root,
so the clock reconvergence credit on this path was 0.025 ns, where the other half-cycle paths got
0.052 ns. In the run before EQ was added the same path kept 0.0164 ns with 6.1 fF on the flop and
0.052 ns of credit. The EQ logic is not on the path. The new cells moved the placement and the
tree, and a half-cycle path has too little slack to absorb that.

Both figures come from an OpenROAD session, not kept in the project, on `6_final.odb` and
`6_final.spef` of each run, with the flow's SDC and the two Liberty views.

## Tried

| Attempt | Worst setup slack | Worst hold slack |
|---|---|---|
| ISOLATE as the NAND of `reading` and `isolate_off_fall`, so that `isolate_off_rise` drives only its copy | 0.0337 ns, at `write_fall` | 0.2088 ns |

`reading` is loaded with the same D as `isolate_off_rise` every cycle, so the two flops have the
same waveform and ISOLATE keeps its timing. The attempt was run with
`FLOW_WORK=/tmp/runs/logic2/attempt1/work bash scripts/flow_sequencer.sh` and repeated, with the
same figures, through signoff into `/tmp/runs/logic2/flow`.

## Fix

The attempt above is kept. `isolate_off_rise` now drives 1.9 fF and takes 0.810 ns from clock to
Q, and its path keeps 0.0416 ns, although the tree still gives it only 0.027 ns of credit. The
`logic` bench passes in all six runs, and a scratch copy with ISOLATE taken from `isolate_off_rise`
instead of its copy failed it. No gate has two inputs that change at the same edge, and the NAND
can still only rise as reset clears its inputs.

ISOLATE now rises at the start of a write from `reading`, which also drives the request decode. In
the routed block the NAND takes the flop's own output, and the flow buffered only the decode's
branch. That edge has not been simulated in transistors.
