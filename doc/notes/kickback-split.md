# Latch kickback with SAE held low

The whole-path `kickback` row takes the largest excursion of either cell-side bitline from SAE
until the precharge returns, so it holds the latch's kick together with whatever else moves the
lines in that window. `benches/kickback_latch.sp` separates the two. It holds the mux and the
sense amplifier from their extraction with the offset bench's bitline loads, gives the lines
about 60 mV by a charge step at the wordline time, and runs the read twice: once with SAE pulsed
at 3.0 T, and once with SAE held low. Both runs take their points at the same times, so the
largest difference between them, from SAE to 4.0 T, is the latch's own kick.

`signoff sim signoff/bamvel.toml kickback_latch --corner C` gave:

| Corner | split (mV) | Peak with SAE (mV) | Peak with SAE low (mV) | Latch's own kick (mV) |
|---|---|---|---|---|
| tt | 59.9 | 0.98 | 1.02 | 0.85 |
| ss_cold | 61.1 | 1.10 | 0.95 | 0.90 |
| ff_hot | 59.1 | 1.31 | 1.46 | 0.98 |
| sf_cold | 61.7 | 1.04 | 1.08 | 0.83 |
| fs_hot | 58.8 | 1.30 | 1.48 | 0.93 |

The latch's own kick stays under 1 mV at every corner, a tenth of the specification's 10 mV. The
rest of the whole-path figure (at most 2.20 mV at fs_hot) comes from edges other than SAE in the
same window, which move the lines by about as much with SAE held low.
