# Crossings of the corner ranges

The locked corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. `make crossings` runs the shortest bench of
each block at the three crossings that the specification's ranges also allow, with rows at the
specification's limits, from `signoff/targets/crossings.toml`. These rows are the project's own
and are not locked. The specification runs the crossings outside CI, so `.ci/run` does not run
this configuration. The runs below that name `signoff/crossings.toml` were made while the file
still stood in `signoff/`.

| Corner | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 | -40 | low |
| ff_hot_1v62 | ff | 1.62 | 105 | typical |
| ff_hot_high | ff | 1.98 | 105 | high |

The run below was made while every circuit was still a schematic whose resistors and capacitors
were ideal elements, and no kit resistor or capacitor was used, so the res and cap settings
changed nothing in it. The configuration now lists the drawn mux and sense amplifier with
their layouts, as `signoff/bamvel.toml` does, and the run on the extracted cells follows it. The
stability figures at ss_cold_low agree with those at the locked ss_cold corner in the five
digits that `signoff sim` prints. The
passives against transistors crossing therefore only takes effect after extraction.

## Run

The figures below come from one run on the schematics, which took 853 s with two jobs on a
shared 8-core machine:

    signoff run signoff/crossings.toml -j 2 --out build/signoff/crossings

`make crossings` runs the same command. The verdict was SIGNOFF FAIL, with the noise row missed at
ff_hot_1v62 and every other row met.

| Bench (block) | Figure | Limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|---|
| function (column, bitcell, precharge, write driver) | errors | 0 | 0 | 0 | 0 |
| | gate_min_v | | 0.698 | 0.724 | 0.850 |
| | gate_max_v | | 1.356 | 1.621 | 1.980 |
| stability (preamplifier) | phase_margin_deg | at least 60 | 105.2 | 107.0 | 109.5 |
| | v_az_v | | 0.707 | 0.735 | 0.862 |
| | branch_current_ua | | 3.46 | 13.50 | 25.82 |
| | tail_vds_mv | | 1.75 | 8.48 | 13.72 |
| | preamp_gain | | 7.69 | 8.04 | 6.85 |
| | crossover_hz | | 76.4e6 | 127.9e6 | 167.5e6 |
| sense (sense amplifier) | delay_ns | at most 2.0 | 0.594 | 0.288 | 0.208 |
| | delay_one_ns | | 0.525 | 0.237 | 0.174 |
| | split_mv, both polarities | | 60.04 | 60.06 | 60.06 |
| noise | noise_mv | at most 1.2 | 0.962 | **1.201, missed** | 1.188 |
| | sampled_ktc_mv | | 0.796 | 1.038 | 1.027 |
| | amplify_mv | | 0.539 | 0.604 | 0.596 |
| | alpha | | 0.867 | 0.856 | 0.858 |
| | gain_bitline_to_output | | 6.17 | 7.73 | 7.94 |
| read | errors | 0 | 0 | 0 | 0 |
| | swing_mv, six reads | | 59.45 to 59.55 | 59.78 to 60.69 | 59.70 to 61.14 |
| delay (whole path) | delay_ns | at most 2.0 | 0.477 | 0.248 | 0.187 |
| | swing_mv, two reads | | 59.50, 59.49 | 60.10, 60.10 | 60.05, 60.38 |
| kickback | peak_mv | at most 10 | 0.90 | 2.35 | 2.55 |

## Run on the extracted cells

The same configuration with the mux and the sense amplifier extracted took about 900 s with two
jobs and ended in SIGNOFF PASS:

    signoff run signoff/crossings.toml -j 2 --out build/signoff/sl.crossings

| Row | Limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|
| function errors | 0 | 0 | 0 | 0 |
| stability phase_margin_deg | at least 60 | 101.6 | 103.4 | 105.8 |
| sense_delay (ns) | at most 2.0 | 1.166 | 0.586 | 0.402 |
| noise (mV) | at most 1.2 | 0.774 | 1.002 | 0.995 |
| read errors | 0 | 0 | 0 | 0 |
| delay (ns) | at most 2.0 | 0.792 | 0.457 | 0.341 |
| kickback (mV) | at most 10 | 1.20 | 1.60 | 1.28 |

The noise row that the schematic missed at ff_hot_1v62 was met on the extraction.

## Run on the final cells

After the margin resize (doc/notes/offset-margin.md), the 151 fF capacitors and the sequencer's
write state with PA_EN high (doc/notes/gate-common-mode.md), the run was made again on the
extracted mux and sense amplifier. It took 213 s with eight jobs and ended in SIGNOFF PASS:

    signoff run signoff/crossings.toml -j 8 --out build/signoff/crossings

| Bench (block) | Figure | Limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|---|
| function (column, bitcell, precharge, write driver) | errors | 0 | 0 | 0 | 0 |
| | gate_min_v | | 0.660 | 0.717 | 0.854 |
| | gate_max_v | | 1.205 | 1.205 | 1.316 |
| mux (column mux) | errors | 0 | 0 | 0 | 0 |
| | smallest_split_mv | | 55.96 | 56.54 | 56.87 |
| stability (preamplifier) | phase_margin_deg | at least 60 | 101.6 | 102.4 | 104.3 |
| | v_az_v | | 0.699 | 0.751 | 0.893 |
| | branch_current_ua | | 3.96 | 12.74 | 24.18 |
| | loop_gain_dc | | 10.50 | 9.18 | 7.99 |
| sense (sense amplifier) | delay_ns | at most 2.0 | 0.954 | 0.488 | 0.319 |
| noise | noise_mv | at most 1.2 | 0.611 | 0.874 | 0.880 |
| | sampled_ktc_mv | | 0.562 | 0.720 | 0.741 |
| | amplify_mv | | 0.241 | 0.495 | 0.475 |
| | alpha | | 0.775 | 0.805 | 0.804 |
| read | errors | 0 | 0 | 0 | 0 |
| delay (whole path) | delay_ns | at most 2.0 | 1.051 | 0.426 | 0.302 |
| kickback | peak_mv | at most 10 | 1.05 | 1.91 | 1.86 |

The figures at ss_cold_low and ff_hot_high equal those of `signoff run signoff/bamvel.toml` at
ss_cold and ff_hot in every digit printed, as in the schematic run: the extraction's capacitors
are fixed values, so the res and cap settings still change nothing here. The offset rows (50
mismatch samples each) and the energy row (specified at typical only) were not run at the
crossings.

## Run with the idle and reset states

With the preamplifier kept on in idle and reset, the guarded output equalizer and the benches'
idle gaps and resets (doc/notes/idle-and-reset.md), `signoff run signoff/crossings.toml`, as
`.ci/run` ran it on a clean clone, ended in SIGNOFF PASS in 278 s with these rows:

| Row | Limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|
| function errors | 0 | 0 | 0 | 0 |
| mux_read errors | 0 | 0 | 0 | 0 |
| stability phase_margin_deg | at least 60 | 101.2 | 102.0 | 103.9 |
| sense_delay (ns) | at most 2.0 | 0.972 | 0.496 | 0.321 |
| noise (mV) | at most 1.2 | 0.598 | 0.880 | 0.882 |
| read errors | 0 | 0 | 0 | 0 |
| delay (ns) | at most 2.0 | 0.824 | 0.437 | 0.303 |
| kickback (mV) | at most 10 | 0.92 | 1.62 | 1.54 |

## Run on the drawn column and write driver

With the column and the write driver drawn and every analog block extracted, `make crossings
CROSSINGS_JOBS=6` on aa1f014 ran `signoff run signoff/targets/crossings.toml -j 6 --out
build/signoff/crossings`, whose rows took 957 s while `make error-rate` shared the machine. It
ended in SIGNOFF PASS:

| Row | Limit | ss_cold_low | ff_hot_1v62 | ff_hot_high |
|---|---|---|---|---|
| function errors | 0 | 0 | 0 | 0 |
| mux_read errors | 0 | 0 | 0 | 0 |
| column_read errors (least split, mV) | 0 | 0 (716.1) | 0 (715.1) | 0 (1107.9) |
| write_drive errors (largest drift, mV) | 0 | 0 (0.046) | 0 (0.082) | 0 (0.107) |
| stability phase_margin_deg | at least 60 | 102.6 | 103.2 | 105.3 |
| sense_delay (ns) | at most 2.0 | 0.948 | 0.488 | 0.317 |
| noise (mV) | at most 1.2 | 0.587 | 0.834 | 0.842 |
| read errors | 0 | 0 | 0 | 0 |
| delay (ns) | at most 2.0 | 0.817 | 0.434 | 0.302 |
| kickback (mV) | at most 10 | 1.23 | 2.00 | 1.92 |

The figures of the whole-path and sense-amplifier benches at ss_cold_low and ff_hot_high equal
those of `signoff/bamvel.toml` at ss_cold and ff_hot, because the extraction's capacitors are
fixed values. The column's least split at ss_cold_low (716.1 mV) and the write driver's largest
drift at ff_hot_high (0.107 mV) differ from their own configurations' 725.5 mV at ss_cold and
0.098 mV at ff_hot for another reason: `signoff/column.toml` and `signoff/wdriver.toml` are of
kind analog and simulate the benches' kit cells, such as the wordline buffers, from their
extracted layouts, while this configuration takes their SPICE netlists.

## Noise at fast and hot, low supply

### Seen

The first run, on the schematics, gave 1.2008 mV for the noise row at ff_hot_1v62 against at most
1.2 mV.

### Cause

The sampled kT/C term was about 1.03 mV at every 105 C corner, against the 0.6 mV of the plan's
budget, and left under 1 % of margin there. At 1.62 V the fast corner's sampled term rose to
1.038 mV, which was enough to cross the limit.

### Fix

The noise bench now lets the bitlines float (doc/notes/noise-gain-when-hot.md), and the storage
capacitors grew from 87.75 fF to 151 fF. The run on the final cells gives 0.874 mV at
ff_hot_1v62, with a sampled term of 0.720 mV.
