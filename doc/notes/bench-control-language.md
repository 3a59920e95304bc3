# Control-language traps in the testbenches

## Seen

The wordline search in the generated benches never reported convergence, although the swings of
both polarities were within 1 mV of the target, and an earlier version printed empty widths.

## Cause

In an ngspice `let`, the characters `<` and `>` are taken as redirection, so
`let converged = (a < b) & (c < d)` produced no value. The substitution `$&width[1]` of one
element of a vector is not supported either.

## Fix

Comparisons are made only in `if` and `while` conditions, and every searched quantity is its own
scalar vector. The measurement tests in `tests/test_measures.py` run the offset search and the
loop-gain measurement on circuits with known answers.
