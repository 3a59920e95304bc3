# Gate common mode at the end of auto-zero

## Seen

With the resized sense amplifier on its extraction, `offset` at ss_cold in
`signoff run signoff/bamvel.toml` gave no figure for 17 of 50 samples: DOUT stayed between 0 and
0.41 V at every step of the search, so the decision never changed. `az_settling` on the schematic
(`signoff sim signoff/schematic/bamvel.toml az_settling --corner C`) showed that the gates' common
mode had not settled when AZ opened, while their difference had:

| Corner | V_az at AZ open (V) | V_az settled (V) | Common mode left (mV) | Difference left (mV) | Switch at AZ open (kOhm) |
|---|---|---|---|---|---|
| tt | 0.831 | 0.788 | 43.3 | under 0.001 | 1.10 |
| ss_cold | 0.759 | 0.699 | 59.9 | under 0.001 | 4.05 |
| sf_cold | 0.697 | 0.644 | 53.5 | under 0.001 | 0.91 |

## Cause

The sequencer held PA_EN low through a write with AZ closed, so the loads pulled the outputs and,
through the switches, both gates up towards VDD less a PMOS threshold. The next read then had
1.5 T to pull the gates back down, and each gate now carries about 165 fF (Cs of 151 fF and its
bottom plate). With about 4 uA a branch at the cold corners, the common mode settles more slowly
than the difference, which the loop's full gain drives. A gate common mode 60 mV high puts the
preamplifier's outputs, and so the StrongARM's inputs, about 100 mV low, near the lvt threshold
at ss_cold, where the latch then fails to regenerate within the read.

## Fix

The sequencer keeps PA_EN high through writes as well as reads (`rtl/sequencer.sv`), so the
loop holds the gates at V_az while the bitlines swing and the isolation switches keep the plates
at VDD. The block benches (`offset`, `offset_shares`, `az_settling`, `latch_offset`, `sense`)
start from this write state, with PA_EN high from time zero. With the fix, `offset` at ss_cold on
the extraction (`signoff sim signoff/bamvel.toml offset --corner ss_cold --samples 50`) gave
3.58 mV with every sample decided, and `az_settling` on the schematic gave:

| Corner | V_az at AZ open (V) | V_az settled (V) | Common mode left (mV) | Difference left (mV) | Switch at AZ open (kOhm) |
|---|---|---|---|---|---|
| ss_cold | 0.704 | 0.699 | 5.6 | under 0.001 | 2.14 |
| sf_cold | 0.648 | 0.644 | 4.9 | under 0.001 | 0.73 |

V_az at sf_cold, 0.644 V in `stability`, stays 6 mV under the plan's 0.65 V line. The auto-zero
switch still conducts there: 0.73 kOhm at AZ open, a time constant of about 0.12 ns with the
gate's 165 fF, and the gate difference left at AZ open is under 1 uV. The preamplifier now draws
its branch current through every write, which the energy row, a read, does not count.

## First read after reset

In `signoff run signoff/bamvel.toml` the stretch row `read_40mv` missed one read at ss_cold: the
first read of the `read` bench, the first operation after reset, gave 0 where the cell held 1 at
a 39.5 mV swing. Every later read at 40 mV, and every read at 60 mV, was right. The sequencer holds
PA_EN low through reset, so the first operation after reset still starts with the gates pulled
up, as every read after a write did before the fix above. In a scratch copy the sequencer was changed to hold PA_EN high
from the release of reset (`amplifier_rise <= 1'b1`), and `signoff sim signoff/bamvel.toml read
--corner ss_cold --at swing=0.04` still gave the same wrong first read. The `read` bench releases
reset at 5 ns and starts the first read at 8.75 ns, while `startup` needs 20 to 22 ns at ss_cold
to settle the loop from either rail, so a first read that soon after the preamplifier is first
enabled starts unsettled whether PA_EN rises with reset or with the operation.

| Attempt | First read after reset at 40 mV, ss_cold |
|---|---|
| PA_EN low in idle and reset (the design) | wrong |
| PA_EN high from reset release, in a scratch copy | wrong |

No fix is made for the stretch row, which stays in `signoff/pending` with its best figure of one
wrong read.

The preamplifier now stays on in idle and in reset (doc/notes/idle-and-reset.md), so the first
read after reset starts with the loop settled, and `read` reads each value right after a reset.
`.ci/run` on a clean clone of 8c34bc9 met `read_40mv` at every corner, so the stretch row has
left `signoff/pending`.
