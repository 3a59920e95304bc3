# Bitline loads of the block benches

## Seen

The offset, noise and stability benches stood in for the sixteen cells with 35 fF, 40 fF and
50 fF per line, while a 1 MHz probe of the column gives 14.9 fF per line at tt with its precharge
and 24.6 fF seen from SBL through the mux.

## Cause

The capacitors were estimated before the column was built, and they were never compared with it.

## Fix

`scripts/bitline_load.py` measures the loads on the column and mux subcircuits, and the benches
now carry 12.9 fF per line beside their precharge instance (22.5 fF in the stability bench, which
has no mux). `tests/test_bitline_load.py` fails when a bench's capacitor is more than 5 % away from
the probe at tt. The README's results table comes from the `signoff run` after this change.

Once the column, the mux, the write driver and the sense amplifier were drawn, the probe reads
their extracted netlists from `build/extracted/` (`make extract`), and the benches carry 10.3 fF
a line beside their precharge, 22.2 fF through the mux, and 54.1 fF for the sense amplifier and
write driver in a read.

