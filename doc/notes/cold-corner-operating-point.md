# Operating point at the cold corners

The auto-zero and decision operating points were run once at ss_cold and sf_cold (1.62 V, -40 C)
with `signoff sim signoff/bamvel.toml stability --corner C` and
`signoff sim signoff/bamvel.toml delay --corner C`, both on the schematics. The StrongARM's input
threshold is interpolated from the gm/ID tables between L = 0.15 and L = 0.5 at VDS = 0.9 V.

| Figure | ss_cold | sf_cold |
|---|---|---|
| V_az, auto-zero node (V) | 0.707 | 0.642 |
| branch current (uA) | 3.46 | 4.02 |
| tail VDS (mV) | 1.7 | 1.8 |
| loop gain at DC, about A | 7.69 | 7.68 |
| phase margin (deg) | 105 | 108 |
| preamplifier output common mode at SAE (V) | 0.765 | 0.732 |
| StrongARM input threshold, lvt L = 0.25 (V) | about 0.65 | about 0.57 |
| StrongARM input overdrive (V) | about 0.11 | about 0.17 |
| SAE to DOUT, worse polarity, 60 mV swing (ns) | 0.48 | 0.36 |

The latch takes its inputs from the preamplifier's outputs, whose common mode during amplification
sits 60 to 90 mV above V_az, so the overdrive at sf_cold is larger than V_az alone suggests. V_az
at sf_cold is 8 mV below the 0.65 V budget line, and the decision time there is still a quarter of
the 2.0 ns limit. The branch current at the cold corners is a quarter of the typical value, which
slows the auto-zero settling after a write. The offset rows at these corners show its effect.
