# Output equalizer placement

## Seen

The first output equalizer was one device split into a finger in each half. With the two fingers
next to the axis in the NMOS group of the load row, `layout/draw.py` (now `layout/sense_amp.py`) stopped with "outp and outn
come within 0.14 um in layer (68, 20) near (0.915, 32.730)". With the fingers at the outer end of
that group, the cell passed DRC, LVS and extraction (`signoff run signoff/sense_amp.toml --only
drc,lvs,pex`), but the extracted `outp` carried 95.9 aF less than `outn`, where the cell without
the equalizer had 3.3 aF less. Of the difference, 69.9 aF was to VSS and 35.6 aF to SAE.

## Cause

The equalizer joins both outputs, and its straps run up into the latch input channel, where
`outp` has the lower and `outn` the upper of the two crossing tracks. Next to the axis, the straps
lie under the StrongARM's inner fingers, whose gate stubs come down to the same two tracks from
above and overlap the straps' stubs in met1. At the outer end, every `outn` stub was 0.5 um longer
than the mirrored `outp` stub, and its via landing stood past the end of the stub. The helpers and
the StrongARM pair had the same kind of difference already. On the outputs those differences
largely cancelled, but on the latch outputs they left 67.9 aF from AZ and 26.9 aF from SAE.

## Fix

The equalizer is placed at the outer end of the NMOS group. Every stub that lands on one track of
a crossing pair runs on to the far edge of the other track's via landing, and a met3 link that
ends in such a channel spans both tracks. The two nets of each crossing pair then differ only in
their vias, which `tests/test_layout.py` checks. On the single equalizer, with the stubs running
only to the centre of the other track, 61.6 aF was left on the outputs. With the full rule,
`outp` carried 2.8 aF less than `outn`, and the latch outputs differed by 0.0 aF from AZ and
0.2 aF from SAE.

## Series stacks

The equalizer is now two series stacks, an EQ device and an `az_n` guard in each, mirror images
of each other. Both devices of the left stack are turned over and lie side by side at the outer
end of the NMOS group, the EQ device under the StrongARM tail and the guard under the StrongARM
dummy, so that the straps of the inner node `equalize_p` face each other. The inner node takes
its own short track at the bottom of the latch input channel, shared with `equalize_n` of the
right stack as the two halves of one line. The outputs' stubs land on the crossing tracks under
the rule above, and the guards' gate stubs reach `az_n` in the preamp channel.

`signoff run signoff/sense_amp.toml -j 2` passed with the stacks, and the extraction gives
`outp` 0.8 aF less than `outn`. Each output couples 331 aF to EQ and 1823 aF to `az_n`, the same
on both sides to within 0.4 aF. Each inner node couples 219 aF to AZ on the track above it, which
is common to both sides.
