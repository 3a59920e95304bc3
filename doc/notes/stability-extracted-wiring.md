# Stability bench on the extracted wiring

The `stability` bench measures the auto-zero loop of the preamplifier with the loop broken at
both gates by equal and opposite injections (`benches/stability.sp` with
`benches/measure/loop_gain.ctl`). The break lies inside the drawn `sense_amp`, so the bench can't
place the extracted cell. It places `preamp`, `strongarm`, `srlatch` and the precharge from their
schematics, and at every run it adds the capacitors of the extracted `sense_amp`. A layout change
therefore reaches the phase margin without a hand copy.

## Running the bench

The bench is a command bench in `signoff/bamvel.toml`:

    [[bench]]
    name = "stability"
    cell = ["sense_amp", "precharge", "preamp", "strongarm", "srlatch", "sky130_fd_sc_hd__inv_1"]
    command = "python3 scripts/stability_bench.py"

At each corner, `scripts/stability_bench.py` reads the extracted `sense_amp` from
`$SIGNOFF_NETLIST` with the shared reader `model/spice_netlist.py` and writes `stability.sp` into
`$SIGNOFF_DIR`. The deck is `benches/stability.sp` with the header, the netlist and the
capacitors added. The script then runs ngspice on one thread, keeps its output in
`stability.log` and prints the figures of the plain deck: `v_az_v`, `branch_current_ua`,
`tail_vds_mv`, `loop_gain_dc`, `crossover_hz`, `phase_margin_deg`, `preamp_gain` and
`preamp_offset_mv`. `sense_amp` is listed in `cell` only so that its extraction is in the
netlist. You run the bench as any other:

    signoff sim signoff/bamvel.toml stability --corner tt --out /tmp/stability

The script exits non-zero and prints no figure in these cases:

- ngspice exits with an error, or its output holds an error, a failed measure or a missing vector
- a figure is missing, printed twice or not a finite number
- the extraction holds a net that has no place in the bench, such as a comb cut off on an unnamed net
- no capacitor joins `capp` to `inp` or `capn` to `inn`
- a capacitor value can't be read, or the netlist has no `sense_amp`

## Where each capacitor lands

| Net of the extraction | Node of the bench | Remark |
|---|---|---|
| SBL, SBLB, ISOLATE, AZ, PA_EN, EQ, SAE, DOUT, DOUT_N | the same name | ports, driven by the bench as in the auto-zero phase |
| VDD | `vdd` | `vdd_preamp` is a separate source only to measure the branch current |
| VSS | `0` | |
| `capp`, `capn`, `inp`, `inn`, `latchp`, `latchn` | the same name | plates, gates and StrongARM outputs |
| `outp` | `yn` | preamplifier output OUTP, the return side of the break |
| `outn` | `yp` | preamplifier output OUTN, the return side of the break |
| `xpreamp_n`, `xlatch_n`, `xhold_n` | `xpreamp.n`, `xlatch.n`, `xhold.n` | inner node n of the bench's own instance, which must place the same subcircuit as the cell and hold that node |

Capacitors between the same two bench nodes are summed into one `cwire` element.

In the cell, `outp` is both the preamplifier output and the far end of the auto-zero switch on
`inn`, and `outn` likewise for `inp`. The bench splits each of these nets at its injection
source. Their wiring is placed on the preamplifier side, where the wire is driven. The voltage
and current injections are combined after Middlebrook, so the loop gain does not depend on the
side of the break that carries a load. To check this, the tt deck of the extracted run in the
first table below was copied and run by hand in ngspice with all 30 capacitors on `yn` and `yp`
moved to `xn` and `xp`. It gave 103.66 deg and 57.38 MHz against 103.62 deg and 57.35 MHz.

Cs and its bottom plates also come from the extraction, in place of `vppcap_estimate`. The
`vppcap` of the drawn cell is a pins-only box for LVS, but its metal is extracted, so the netlist
holds 150.95 fF from each plate to its gate and 13.82 fF and 15.86 fF from the plate and the gate
to VSS (the second with the gate wiring). The script drops the bench's instances that carry the
names of the cell's `vppcap` instances (`xcapp` and `xcapn`), because they would count Cs twice.
The earlier hand copy kept the estimate view and took its 13.8 fF per plate off the extracted
values by hand.

The control nets are driven by kit inverters in the bench, so their coupling to the loop is
placed on them rather than on ground as in the hand copy.

## Results

The first comparison is on the layout of commit 467a889, before the output equalizer. "Hand
copy" is `signoff sim signoff/bamvel.toml stability --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`
with the plain deck and its `cwire` lines as committed there. "Extracted" is the same command
with the command bench. "No wiring" is the plain deck without the `cwire` lines, run through a
copy of `signoff/bamvel.toml` whose `stability` entry names the deck.

| Corner | Hand copy (deg) | Extracted (deg) | No wiring (deg) | Hand copy (MHz) | Extracted (MHz) | No wiring (MHz) |
|---|---|---|---|---|---|---|
| tt | 103.619 | 103.622 | 105.730 | 57.35 | 57.35 | 63.61 |
| ss_cold | 101.597 | 101.599 | 103.539 | 36.15 | 36.15 | 40.09 |
| ff_hot | 104.282 | 104.284 | 106.219 | 64.97 | 64.97 | 71.93 |
| sf_cold | 102.875 | 102.877 | 104.831 | 39.27 | 39.27 | 43.66 |
| fs_hot | 101.205 | 101.207 | 103.372 | 45.13 | 45.13 | 49.88 |

The DC gain, V_az, branch current and tail VDS are the same in all three runs, since capacitors
don't move the operating point. The hand copy was close to the extraction. With the extracted
capacitors the gate node carries 169.03 fF in all against 168.97 fF in the copy, each output
16.29 fF against 16.3 fF, and each plate 166.3 fF against 166.27 fF.

With the output equalizer drawn (`xequalize` in `spice/preamp.spice`, held off by EQ), the same
command with the command bench gives:

| Corner | Phase margin (deg) | Crossover (MHz) |
|---|---|---|
| tt | 103.226 | 56.09 |
| ss_cold | 101.231 | 35.35 |
| ff_hot | 103.925 | 63.59 |
| sf_cold | 102.522 | 38.43 |
| fs_hot | 100.794 | 44.18 |

The row needs at least 60 deg at every corner, and the worst corner stays fs_hot.

## Plain deck

`benches/stability.sp` still runs as a plain deck, with `vppcap_estimate` and no wiring.
`signoff/schematic/bamvel.toml` and `signoff/targets/crossings.toml` run it that way. Without the wiring
the margin reads about 2 deg high and the crossover about 10 % high, as the table shows. A
configuration that extracts `sense_amp` should use the command bench instead.
