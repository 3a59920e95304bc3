# CI time

## Seen

`.ci/run` on a clean clone took 2421 s on e8285d4 and 2895 s on c315c4f, against the 30
minutes that CI aims at. On c315c4f the whole path's configuration took 2840 s, 2436 s for its
rows and 403 s for its faults, and the other configurations ran beside it on two cores. The load
average read between 8 and 10 whenever it was looked at, so the eight cores were busy throughout. The time from writing each run's deck to its last log line,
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

## Result

`.ci/run` on a clean clone of aa1f014 took 2530 s, and every configuration ended in SIGNOFF PASS
with the same rows met. The whole path's rows took 2137 s and its faults 343 s. Added up as
above, `offset` took 5317 s, `read` 5202 s, `function` 1635 s, `kickback` 802 s, `delay` 745 s
and `pattern` 772 s, and the model's 306 runs took 349 s on eight cores. The model's figures at tt
were equal in six digits with and without the probes, and the first 16 offset samples at fs_hot,
all within 8 mV, were equal in every digit with and without the 8 mV probe. Samples beyond 8 mV
close on a finer bracket than before, which moved the sigma at fs_hot from 4.214 to 4.217 mV. The
wordline search still needs three to seven runs, 95 in all against 98 before, because the swing
against pulse width has a dead zone below about 58 ps at tt and a steep rise after it, and its
widths and the figures that depend on them moved within the 1 mV tolerance (delay 0.810 to
0.817 ns at ss_cold). A later clean-clone run of 9e54e21, whose commits after aa1f014 change
only documents, plots and unused lines of the generated benches, took 2332 s with every figure
equal.

## What is left

The 30-minute aim is out of reach on this machine. The runs that the locked rows, corners and
50 samples require kept eight cores busy for about 40 minutes even after the fixes, and
two cuts that were measured and not taken would not close the gap. A 100 ps time-step cap on the
offset search ran 27 % faster but moved samples by up to 0.25 mV (`signoff sim
signoff/bamvel.toml offset --corner fs_hot --samples 16` on aa1f014's offset search, in a copy of
the project with each cap), and a 200 ps cap on the `read` bench took 16 % less CPU time but moved
the swing at 80 ps by 1 % (doc/notes/swing-search.md).
Since doc/notes/full-swing-recovery.md each offset run simulates a full-swing read and an idle
cycle before the read under test, and the kickback bench a full-swing read before its reads, so
those runs are longer. `.ci/run` on a clean clone of ec462d5 took 3126 s, 3063 s of it for the
whole path's configuration. Added up as above, `offset` took 7065 s, `read` 4630 s, `function`
1811 s, `kickback` 1329 s, `delay` 693 s and `pattern` 954 s. The CI time stays in
`signoff/pending` with 3126 s.
