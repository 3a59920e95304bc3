# Preamplifier shares taken at SAE

## Seen

The first version of the model took each preamplifier device's share as `benches/offset_shares.sp`
does, from the change of the gate and output differences at SAE, referred to the bitline over
alpha and over alpha times A. Only the StrongARM's devices were found by the decision's binary
search. On the extraction it gave 3.84 mV at tt against the 3.54 mV of the 50-sample mismatch
run, but 4.74 mV against 3.58 mV at ss_cold and 4.37 mV against 3.49 mV at sf_cold, 32 % and 25 %
high.

## Cause

At ss_cold a 10 mV threshold step on the preamplifier's `xinp` moved the decision's flip by
3.36 mV of bitline signal, where its output share at SAE over alpha times A gave 4.74 mV. The
step on the load `xloadp` moved it by 0.71 mV against 1.19 mV. In the same searches the
StrongARM's input difference at SAE at the flip moved by -2.67 mV for `xinp`, so the latch does
not decide on the preamplifier's output at SAE alone. The likely reason is that at the cold
corners the preamplifier is still amplifying the bitline signal, which arrives at 6.25 ns, while
the StrongARM integrates after SAE, whereas the residual of a preamplifier threshold step has had
since AZ opened at 5 ns to settle. The output waveforms after SAE were not compared.

## Fix

The bench finds every preamplifier device's share by the same decision search as the StrongARM's,
and takes it at the gates as alpha times its bitline shift. Only the StrongARM's shares are still
referred through A at SAE, which is consistent because a StrongARM step leaves the preamplifier's
waveforms as they are. `doc/notes/model.md` gives the figures of the fixed model.
