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
longer access device would lower the read current and lengthen the pulse. The search time section below
replaces this search.

## Search time

### Seen

On a clean clone of e8285d4, `.ci/run` took 2421 s, over the 30 minutes that CI aims at
(doc/notes/ci-time.md). The regula falsi needed three to six runs a bench, and a run at tt at
60 mV went from 80 ps to 56 ps (1.3 mV) before its bracket closed from one side. The `delay`,
`kickback` and `energy` benches then simulated the widths found once more, over the same two
reads. A secant from 80 ps, in the CI run on c315c4f, still needed three to seven runs, because
80 ps made only 4 to 5 mV at ss_cold and fs_hot, where the widths found were 107 and 134 ps.

### Cause

The swing rises steeply and with a bend close to the wordline's 50 ps rising edge, so a fixed
0.7 step from 80 ps lands near threshold, and regula falsi on such a bracket moves only its far
end. Between neighbouring runs at tt the slope also varied from 0.8 to 2.6 mV/ps
(`signoff sim signoff/bamvel.toml read --corner tt` on e8285d4). The `read` deck that this run
wrote at 60 mV, run again by hand in ngspice with its largest time step raised from 50 ps to
200 ps, gave 66.80 mV in place of 67.44 mV at 80 ps, so the swing carries a time-step error of
the order of the search's 1 mV tolerance. The benches keep the 50 ps step for that reason,
although 200 ps took 16 % less CPU time.

### Fix

The first run holds each wordline for 1 ns. The time from the wordline's rise through half the
supply until the cell has made the target swing, plus the time that the held rate of swing needs
for the target once more, is the first width, because a pulse this short spends about half its
width on its edges. In a trial of the `delay` bench at the five corners whose search started at
the held time alone, the width found was 1.6 to 2.0 times that held time. The second step moves by the held rate, and later steps take the secant of the
last two runs, with bisection where a step leaves the bracket of widths below and above the
target. Where the last operation of a bench is a searched read, as in `delay`, `kickback` and
`energy`, the search runs to the bench's end and its last run gives the figures.
`tests/test_benches.py` runs the search on a stand-in path with a convex and a concave swing
against width, and on one whose swing can't reach the target.

In the CI run on aa1f014 the searches took 95 runs over the 21 searched bench runs, against 98
with the secant from 80 ps on c315c4f. The held start saves runs at ss_cold, at fs_hot and at ff_hot
at 60 mV, and costs up to three at tt and sf_cold, where the swing rises from a dead zone below
about 58 ps at tt.
The time saved is in the pair benches, which no longer simulate their widths a second time.

## Wordline of the searched reads

The searched wordline pulses are short. In the CI run on a clean clone of aa1f014, the `read`
bench at 60 mV settled on widths of 68 ps at ff_hot, 74 ps at tt, 78 ps at sf_cold, 107 ps at
ss_cold and 134 ps at fs_hot, measured at the source from the start of its 50 ps rising edge. A
bitline of 10.3 fF on the drawn column and a cell current of tens of microamps make 60 mV within
that time, so the wordline spends most of the pulse on its edges and may not reach VDD. The `read`, `delay`,
`kickback` and `energy` figures are for such a pulse. The `function` and `pattern` benches read
with the sequencer's own WL_EN window, 2.0 T to 2.5 T, at every corner for `function`, which is
the full-window read.
