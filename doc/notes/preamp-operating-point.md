# Preamplifier operating point

## Seen

The first cut of the preamplifier (input pair 4/0.5, diode loads 1/1, helpers 0.5/1, tail 4/0.15,
all lvt) drew 44 uA at tt, so the preamplifier alone would take about 0.9 pJ of the 1 pJ per read.
Its auto-zero node sat at 0.576 V at sf_cold, below the 0.65 V that the StrongARM's input
overdrive needs.

## Cause

The tail is a triode switch, so the branch current is set only by the stack of the NMOS pair and
the PMOS diodes between the rails. A wide pair in weak inversion pulls V_az down to its own VGS,
and at sf_cold the fast NMOS and slow PMOS move V_az down further.

## Fix

The pair was narrowed to 0.8/0.5 and the loads to 0.8/1, and the helper width raised to 0.63 of
the diode's, so the PMOS loads take most of the overdrive while the helper keeps the gain. The
`stability` bench (`signoff sim signoff/bamvel.toml stability --corner C`, schematic) then gives:

| Corner | V_az (V) | Branch current (uA) | Tail VDS (mV) | Loop gain at DC |
|---|---|---|---|---|
| tt | 0.779 | 12.9 | 6.6 | 7.97 |
| ss_cold | 0.707 | 3.46 | 1.7 | 7.69 |
| sf_cold | 0.642 | 4.02 | 1.8 | 7.68 |
| ff_hot | 0.862 | 25.8 | 13.7 | 6.86 |
| fs_hot | 0.799 | 11.9 | 8.9 | 8.03 |

V_az at sf_cold stays 8 mV below the 0.65 V budget line, and the `delay` bench shows whether the
latch still decides in time there.
