# CI time

## Seen

`.ci/run` on a clean clone took 2421 s on e8285d4 and 2895 s on c315c4f, against the 30
minutes that CI aims at. On c315c4f the whole path's configuration took 2840 s, 2436 s for its
rows and 403 s for its faults, and the other configurations ran beside it on two cores. The eight
cores were busy for the whole run. The time from writing each run's deck to its last log line,
added up over the runs of one bench, was 6175 s for `offset` (250 samples), 5837 s for `read`
(10 runs), 1634 s for `function`, 1167 s for `kickback`, 872 s for `delay` and 735 s for
`pattern`, and the model's searches kept eight cores busy for 474 s, once for its row and once
more for its fault.

## Cause

The run is limited by the work, not by waiting: the rows of the locked limits, their corners and
their 50 samples fix how many runs there are, and the whole-path runs simulate the sequencer's
gates at 400 MHz, so their time steps follow the clock. On e8285d4 the crossings of the corner
ranges also ran in CI, on two cores beside the whole path, although the specification runs them
outside CI. Part of the rest was repeated work: the wordline search took three to seven runs a
bench (doc/notes/swing-search.md), the pair benches simulated the widths found once more, the
offset search spent one of its eight steps confirming that a sample lies within 16 mV, and the
model searched every device over its whole bracket, although 16 of its 38 devices flip where the
nominal does at tt.

## Fix

- The crossings moved to `signoff/targets/crossings.toml`, which `make crossings` runs.
- The wordline search starts from a held wordline, and the pair benches take their figures from
  its last run (doc/notes/swing-search.md).
- The offset search probes 8 mV before it bisects, which closes a sample inside that range in
  seven steps to the same bracket as before.
- The model runs each device at the two ends of the nominal search's last bracket first, and
  searches only those whose decision differs (doc/notes/model.md).
- The model's searches run eight at a time.
