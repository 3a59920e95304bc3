# Model searches at the cold corners

## Seen

The first `make error-rate` gave no figure at ss_cold and sf_cold. The `model` bench stopped
with "search0 nominal: DOUT 0.778443 V at the source 0.0046875 V is undecided" at ss_cold and
"DOUT 0.735146 V at the source 0.00351563 V is undecided" at sf_cold, because it then failed every
search step whose DOUT was not within 10 % of a rail at 13.4 ns.

## Cause

At the cold corners the decision is slow, and an input within about
40 uV of bitline signal of the flip leaves DOUT between the rails at 13.4 ns. In the nominal
search at ss_cold, DOUT fell steadily with the input over that window, from 1.38 V at 372 uV to
0.78 V at 332 uV of signal, so these steps are near the flip rather than undecided runs.

## Fix

The bench counts DOUT against half the supply, as `benches/offset.sp` does, which makes the flip
the input at which DOUT crosses half the supply at 13.4 ns. It prints, for each search, how many
steps left DOUT between the rails, and still fails a search whose DOUT never changes side or
whose decisions cross, where a source left DOUT low above one that set it. The next
run gave figures at every corner. In the run of the present bench, with 35 searches of 10 steps,
each search at ss_cold had 3 or 4 steps between the rails, and at sf_cold 13 searches had one.
