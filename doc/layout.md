# Layout

The drawn cells come from short gdstk scripts, one a cell, in `layout/`: `colmux.py`, `vppcap.py` and `sense_amp.py`, with the layers, shapes, device generation and GDS writer that they share in `common.py`. They take their transistors from Magic's own sky130 generators, run once a cell in a batch Magic session, place them, and draw every wire at coordinates chosen by hand. You build the layouts and their plots with:

    make layout          # build/layout/colmux.gds, vppcap.gds and sense_amp.gds
    make layout-plots    # doc/plots/colmux_layout.png and sense_amp_layout.png, through klayout -zz and layout/plot.py

The generated device GDS files stay under `build/layout/devices/`. `make setup` installs gdstk, and CI runs `make layout` before the sign-off runs, because `signoff/bamvel.toml` simulates every analog block from its extraction. `make extract` writes the flat extraction of each drawn cell to `build/extracted/`, which `scripts/bitline_load.py` and the tests read.

## Column mux

![colmux layout](plots/colmux_layout.png)

The mux holds the four transmission gates of `spice/colmux.spice`, 6.85 um wide and 9.35 um tall (64.0 um2). The NMOS devices (1/0.15 um) form the upper row and the PMOS devices (2/0.15 um) the lower row. Each device has one finger and its own guard ring, and neighbouring rings overlap on their shared side, so the p-taps form one ring structure tied to VSS and the n-wells merge into one well tied to VDD. Each NMOS sits above its PMOS, and two met1 straps join their diffusions through the gap between the rows.

The BL half is on the left and the BLB half is its mirror image, so SBL and SBLB see the same wiring. Pair 0 is on the outside and pair 1 next to the axis, and both pairs are drawn alike. The NMOS gates reach the select lines above the rows, the PMOS gates those below, each through a met1 stub and a via. Pair 0's gates take the outer lines, and their stubs pass under the inner lines in met1.

| Port | Layer | Place |
|---|---|---|
| BL0, BL1 | met1 | outer and inner strap of the left half, in the gap between the rows |
| BLB0, BLB1 | met1 | the same in the right half |
| SBL, SBLB | met1 | strap between the two gates of each half |
| SEL0, SEL1 | met2 | lines across the top, SEL0 outermost |
| SEL0_N, SEL1_N | met2 | lines across the bottom, SEL0_N outermost |
| VSS | met1 | outer side of the NMOS guard rings |
| VDD | met1 | outer side of the PMOS guard rings |

Every port is a met1 or met2 shape of the top cell with a pin shape and a text label. The extracted netlist (`signoff extract signoff/colmux.toml colmux`, written to `build/extracted/colmux.spice`) is symmetric between BL and BLB to the last digit. Each sense bitline couples 0.73 fF to each of its bitlines and carries 0.79 fF to VDD and 0.56 fF to VSS, and the extraction holds 18.7 fF of wiring capacitance in all.

## Sign-off of the mux

`signoff/colmux.toml` holds one row, `mux_read`, on the extracted mux alone. Its bench, `benches/mux.sp`, places the mux between four bitlines and the sense amplifier's input load:

| Part | Value | Source |
|---|---|---|
| each bitline | 10.3 fF beside one precharge instance per pair | cells and wire of the extracted column, `scripts/bitline_load.py` |
| split source | PWL through 5 kOhm on every line, 100 ps edges | leaves each line within 1 mV of its split at the decision |
| SBL, SBLB | 55.8 fF each | extracted sense amplifier and write driver in the read phase, `scripts/bitline_load.py` |
| PRE_N, SEL0, SEL0_N, SEL1, SEL1_N | sky130_fd_sc_hd__inv_1 from 50 ps PWL edges | |

The bench runs four cases of 3 ns in one transient. Each case precharges all four lines for 1 ns, splits them 0.25 ns later, and is judged 1.25 ns after the split. With SEL0 high, pair 0 is split positive and then negative. With SEL1 high, pair 1 is split the same way. The other pair always holds the opposite split, so a mux that passes the wrong pair, or both, gives the wrong sign or a small split. A case is an error when SBL - SBLB has the wrong sign or is less than half the swing (30 mV at 60 mV, six times the 5 mV offset sigma of the sense path), and a failed measure counts as an error too. The bench prints `errors` and, when every case was measured, `smallest_split_mv`. `tests/test_mux_bench.py` runs the bench's own control block on known waveforms.

`signoff run signoff/colmux.toml -j 1` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS match, extraction, `mux_read` met at every corner on the extracted netlist, and the planted layout fault caught. The fault, `tests/faults/crossed_select_lines.patch`, wires the NMOS gates of the mirrored half to each other's select lines, and LVS reports the two devices wired differently.

The table below is from `signoff run signoff/colmux.toml` as `.ci/run` ran it on a clean clone of ec462d5, with the 55.8 fF sense load of the drawn sense amplifier and write driver.

| Corner | errors | smallest sense split (mV) |
|---|---|---|
| tt | 0 | 54.44 |
| ss_cold | 0 | 53.45 |
| ff_hot | 0 | 54.85 |
| sf_cold | 0 | 53.43 |
| fs_hot | 0 | 54.15 |

In `signoff/bamvel.toml` the mux has its layout and `parasitics = "c"`, so every bench of the whole path simulates the extracted mux. `signoff sim signoff/bamvel.toml read -j 2`, run before the sense amplifier was drawn, gave 0 errors for `read` and `read_40mv` at all five corners. The whole-path runs on both extracted cells are listed in doc/sense-amp-signoff.md.

## VPP capacitor

`vppcap(fingers, length)` draws the offset-storage capacitor as one GDS cell named `vppcap`, which the sense amplifier holds twice. Plate A is the comb of even fingers with its spine below the finger field, and plate B the comb of odd fingers with its spine above it. Both spines run the full width of the cell, so that its two edges look alike to the wiring around it. Every finger and spine is drawn in met1, met2, met3 and met4, and the fingers are joined along their length by stacked via, via2 and via3. The cell has no li1, mcon or device. `length` is the facing length of neighbouring fingers, as in `model/vpp.py`, and the default of 32 fingers of 12.5 um gives a cell of 22.1 by 13.9 um, about 151 fF plate to plate on the extraction.

| Constant | Value (um) | Rules |
|---|---|---|
| finger width | 0.4 | via3 of 0.2 (via3.1) with 0.09 of met3 on adjacent sides (via3.5) and 0.065 of met4 (m4.3) |
| finger spacing | 0.3 | met3 and met4 minimum space (m3.2, m4.2), kept on met1 and met2 |
| via pitch along a finger | 0.4 | via2 and via3 of 0.2 spaced 0.2 (via2.1a, via2.2, via3.2); via1 of 0.15 (via.1a) 0.25 apart (via.2) |
| metal beyond the end vias | 0.1 | via3.5, via2.5 |
| spine width | 0.4 | as a finger |
| finger end to the other spine | 0.3 | as the finger spacing |

A layout that holds the capacitor must follow these conventions:

- The cell carries text labels A and B on met1 of its spines. The parent connects to a spine on any of its four metals and labels the net itself in its own top cell, since the extraction names each net after the top cell's label.
- VSS has no shape in the cell. The plates' capacitance to VSS is the capacitance to the substrate under the cell, so the parent must tie the substrate around it.
- LVS sees the capacitor as a black box, so a plate left unconnected is not caught there. Only the capacitances between the plate nets in the extracted netlist show it.

`spice/vppcap.spice` is the pins-only subcircuit that LVS sees. `spice/vppcap_estimate.spice` holds the extracted coupling and bottom-plate capacitances (doc/notes/vpp-bottom-plate.md) for the benches that place the capacitor outside the drawn sense amplifier.

## Sense amplifier

![sense_amp layout](plots/sense_amp_layout.png)

`sense_amp` holds the preamplifier, both storage capacitors, the StrongARM latch and the set-reset latch of `spice/sense_amp.spice` in one cell of 56.82 by 59.96 um (3407 um2, the figure `sense_amp.area_um2` of `signoff run signoff/sense_amp.toml -j 2`). The class `SenseAmp` in `layout/sense_amp.py` draws it from three tables at the top of that script: `SENSE_SIZES` gives each device role its generator, width, length and fingers, `SENSE_FLOOR` gives the rows of devices and the channels of tracks between them, and `SENSE_LINKS` gives the vertical links between channels. Every device is a one-finger device from Magic's generator with its own guard ring, and every coordinate follows from the generated pads.

The cell is mirror-symmetric about a vertical axis. The left half carries the p side (SBL, `capp`, `inp`, `outn`) and the right half is its mirror image with the p and n nets exchanged. The capacitors are the one exception, because both are placed in one orientation.

The parts lie bottom to top in this order:

| Part | Contents, outer to axis in each half |
|---|---|
| bottom channel | ISOLATE and `isolate_n` |
| isolation row | plate clamp, keeper, isolation switch and ISOLATE inverter PMOS; the inverter's NMOS on the axis |
| bitline channel | SBL, SBLB and `isolate_n`; `capp` and `capn` run straight up to plate A |
| capacitors | the two `vppcap` cells between three VSS shields, on a substrate tap ring |
| plate channel | `outn` and `outp` between the two halves of each auto-zero switch; `inp` and `inn` run straight down to plate B |
| switch row | PMOS switch dummy and switch, then NMOS switch, dummy, pair dummy and input pair |
| preamp channel | AZ, `az_n`, the outputs, `tail` and EQ |
| load row | AZ inverter PMOS, helper and load, then the output equalizer's EQ device and guard, AZ inverter NMOS and tail |
| latch input channel | the equalizer's inner nodes, then outputs, latch outputs and the clocks around them |
| latch row | StrongARM `xnp`, tail, dummy and the interdigitated input pair |
| latch node channel | StrongARM drains, outputs and tail |
| latch load row | drain reset, output reset and `xpp` |
| latch output channel | SAE, latch outputs, `nq`, `nb`, DOUT and DOUT_N |
| NAND rows | the set-reset latch, NMOS below its inputs and PMOS above them |

Each device sends its gate to the channel on one side and both diffusion straps to the channel on the other, in met1 stubs that cross the guard ring's li1. The tracks are met2, and met3 links join a net's tracks in different channels. A strap on the supply is tied to the guard ring beside it, a diode-connected load joins its gate to its drain in the device, and a dummy is covered by one met1 plate from ring to ring. The output equalizer's devices are the ones of the load row that are turned over, so that their gates reach EQ and `az_n` in the preamp channel and their straps reach the outputs and the stack's inner node in the latch input channel. VDD and VSS are met3 rails on both sides, fed by a met2 strap from the outer guard ring of every group and from each outer shield. The script checks every routing shape against those of other nets before it writes the cell.

### Matching

- The preamplifier's input pair lies as dummy, `xinp` | `xinn`, dummy across the axis, one finger of 1.8 by 1 um each. The StrongARM's pair is split into fingers of 2.5 um and lies as dummy, A, B | A, B, dummy, which interdigitates the pair and keeps the mirror image exact. The dummies have gate, source and drain on VSS, and LVS drops them.
- The auto-zero switches and their charge-injection dummies, the loads, the helpers and every other side device are mirrored between the halves. The tails, the AZ inverter and the PMOS of the ISOLATE inverter are split into two fingers, one in each half.
- The output equalizer is two series stacks, one in each half. The left stack lies at the outer end of the NMOS group of the load row as `xequalizep` (`outp`, EQ, `equalize_p`) and then `xguardp` (`equalize_p`, `az_n`, `outn`), and the right stack is its mirror image with `xequalizen` and `xguardn`. The inner node joins the two neighbouring straps on a short track of its own at the bottom of the latch input channel, which `equalize_p` and `equalize_n` share as the two halves of one line. Each output therefore meets an EQ device in one half and a guard in the other. No equalizer net reaches below the preamp channel, so the stacks stay clear of `inp` and `inn`.
- Plate B of each capacitor faces the switch row, and each gate node is plate B's spine, the pair's gate stub and the switch straps' stubs straight onto it. The two routes are mirror images of the same length with the same neighbours.
- Every clock track is symmetric about the axis. Where two nets must cross, as the outputs do in the latch input channel, their tracks are exact mirror images, and the tracks above and below the pair are mirror images of each other, so AZ, PA_EN and SAE are drawn twice there (doc/notes/crossing-tracks.md). A stub or met3 link that lands on one track of such a pair runs on past the other, so the two nets' met1 and met3 differ only in their vias (doc/notes/equalizer-placement.md).
- Both spines of each capacitor run its full width, and a VSS shield of met1 to met4 stands 2 um from each side, so that the two capacitors look alike to the wiring around them although they are not mirrored (doc/notes/capacitor-edges.md).

### Ports

Every port is a metal shape of the top cell with a pin shape and a text label.

| Port | Layer | Place |
|---|---|---|
| SBL, SBLB | met2 | bitline channel, the upper track, above each isolation switch |
| ISOLATE | met2 | bottom channel, the upper track |
| AZ, PA_EN, SAE | met2 | latch input channel, the three tracks above the equalizer's inner nodes |
| EQ | met2 | preamp channel, the upper track, between the gates of the two EQ devices |
| DOUT, DOUT_N | met2 | top channel |
| VSS | met3 | the outer rail on the left; the right one is joined through the cell |
| VDD | met3 | the inner rail on the right; the left one is joined through the cell |

### Extracted figures

`signoff extract signoff/sense_amp.toml sense_amp` writes the flat extraction to `build/extracted/sense_amp.spice`. On ec462d5 it holds 587 fF of wiring capacitance, and the tables below are its coupling capacitors, summed by net. The two gate nodes carry the same load to within 1 aF:

| Coupling of the gate node to | `inp` (aF) | `inn` (aF) |
|---|---|---|
| its plate A, the storage capacitance | 150950 | 150950 |
| VSS, plate B to the substrate and shields included | 15841 | 15842 |
| its own preamplifier output | 1080 | 1080 |
| VDD | 751 | 751 |
| AZ | 186.8 | 188.0 |
| `az_n` | 120.2 | 119.5 |
| `tail` | 102.2 | 102.2 |
| the other gate node | 32 | 32 |
| EQ | 6.2 | 6.2 |
| the other preamplifier output | 3.6 | 3.6 |
| PA_EN | 1.1 | 0 |
| SAE, ISOLATE, `isolate_n`, `equalize_p`, `equalize_n` | 0 | 0 |
| total | 169073 | 169073 |

Without the devices' own capacitance, the wiring alone would give an attenuation of 150.95 / 169.07 = 0.893. The clocks' imbalance between the two sides is:

| Clock | `inp` less `inn` (aF) | `outp` less `outn` (aF) | `latchp` less `latchn` (aF) |
|---|---|---|---|
| AZ | -1.2 | 1.3 | 0.0 |
| `az_n` | 0.8 | 0.1 | 0 |
| PA_EN | 1.1 | 0.3 | -1.1 |
| EQ | 0 | -0.1 | 0 |
| SAE | 0 | -4.3 | -0.3 |
| ISOLATE, `isolate_n` | 0 | 0 | 0 |

A 0.1 fF imbalance from SAE would move a gate node by about 4 mV. The gate nodes' largest imbalance is 1.2 aF, from AZ. The StrongARM's drains carry 6.54 fF each and its outputs 14.35 and 14.25 fF. The preamplifier outputs carry 21.42 fF each, and `outp` carries 2.7 aF less than `outn`. Each net is compared with its mirror image:

| Coupling of `outp` to | (aF) | Coupling of `outn` to | (aF) | `outp` less `outn` (aF) |
|---|---|---|---|---|
| VSS | 5751.2 | VSS | 5751.3 | -0.1 |
| SAE | 3378.5 | SAE | 3382.8 | -4.3 |
| `outn` | 3351.2 | `outp` | 3351.2 | 0 |
| VDD | 2802.8 | VDD | 2802.4 | 0.3 |
| `az_n` | 1837.9 | `az_n` | 1837.8 | 0.1 |
| `inn` | 1079.5 | `inp` | 1079.5 | 0 |
| AZ | 855.3 | AZ | 854.0 | 1.3 |
| PA_EN | 455.9 | PA_EN | 455.5 | 0.3 |
| EQ | 346.5 | EQ | 346.6 | -0.1 |
| `equalize_n`, at its guard | 479.8 | `equalize_p`, at its guard | 479.6 | 0.2 |
| `equalize_p`, at its EQ device | 473.3 | `equalize_n`, at its EQ device | 473.1 | 0.2 |
| `tail` | 182.9 | `tail` | 182.9 | 0.0 |
| `latchp` | 116.2 | `latchn` | 116.6 | -0.4 |
| StrongARM tail | 122.2 | StrongARM tail | 122.5 | -0.2 |
| `drainp` | 110.7 | `drainn` | 110.5 | 0.1 |
| `latchn` | 74.5 | `latchp` | 74.7 | -0.2 |
| `inp` | 3.6 | `inn` | 3.6 | 0 |
| total | 21422.0 | | 21424.7 | -2.7 |

### Sign-off of the sense amplifier

`signoff run signoff/sense_amp.toml -j 2` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS match ("Circuits match uniquely", 57 devices and 29 nets on each side in Netgen's summary, reported by signoff as 46 devices and 11 ports), extraction, and both rows met on the extracted cell. The smaller storage capacitance is 151 fF against a minimum of 25 fF, and `sense_delay` (SAE to DOUT at a 60 mV split, at most 2.0 ns) is:

| Corner | sense_delay (ns) |
|---|---|
| tt | 0.463 |
| ss_cold | 0.955 |
| ff_hot | 0.320 |
| sf_cold | 0.743 |
| fs_hot | 0.627 |

An earlier run, before the preamplifier was widened by half, gave 0.962 ns at ss_cold on the cell without an output equalizer, and 0.963 ns with the earlier equalizer, a single device split into one finger in each half.

### Resizing

A change of width or length is an edit of `SENSE_SIZES` and the schematic, then `make layout`: the rings, rows and channels move with the generated pads, and `tests/test_layout.py` holds the table to `spice/preamp.spice`, `strongarm.spice` and `srlatch.spice`. A finger must be at least 0.42 um wide, and a role split between the halves needs an even number of fingers. More fingers of a side role lie side by side in each half, so a preamplifier pair of two fingers would lie as dummy, A, A | B, B, dummy. A new device or net needs its entry in `SENSE_FLOOR`, and a link that names a row entry by its index in `SENSE_LINKS` must follow it. A capacitor of another size comes from `--fingers` and `--length`, but its plate B spine must still reach every stub of the switch row, or the routing check stops the script, and `spice/vppcap_estimate.spice` must be measured again.

## Bitcell and column

![bitcell layout](plots/bitcell_layout.png)

The bitcell of `spice/bitcell.spice` is drawn by hand on the kit's layers in `layout/bitcell.py`, with no generated device, so that it fits a pitch of 1.94 um along the bitlines. It is 5.51 um wide (10.69 um2). Each NMOS strip at an outer side holds the access device (0.42/0.5 um) above the pull-down (0.42/0.15 um) on one vertical diffusion, and the two pull-ups (0.42/0.8 um) lie in an n-well strip on the axis. The wordline is one poly line across the cell, which forms both access gates, and a met2 line above it is strapped to it on the axis. Each inverter's gate runs in poly from its NMOS to its PMOS and on to a pad next to the axis, where the other side's storage node lands in li1.

The supply row lies along the bottom edge and the bitline contacts along the top edge, each centred on the edge, so that a mirrored neighbour shares them. The supply row holds the sources of all four inverter devices, an n-tap between the PMOS sources and a p-tap beyond each NMOS, joined in li1: a VDD bar over the PMOS sources and the n-tap, and a VSS stub from each NMOS source to its p-tap. Because every second cell boundary is a supply row, every diffusion of the column, the precharge included, lies within 4 um of a tap of each kind.

The BLB half is the mirror image of the BL half in every layer except li1. The two storage nodes must cross, and a crossing cannot be its own mirror image, so Q runs below the gate pads and QB above them (doc/notes/bitcell-cross-coupling.md). The met1 lines run the whole cell along the bitlines, all 0.23 um wide:

| Line | Centre (um from the axis) | Contacts in the cell |
|---|---|---|
| VSS | -2.425, 2.425 | p-tap and NMOS source, through the li1 stub |
| BL, BLB | -1.74, 1.74 | access drain on the top edge |
| VDD | -0.8, 0.8 | PMOS source, through the li1 bar |

![column layout](plots/column_layout.png)

`layout/column.py` draws the cell `column` of `spice/column.spice`: 16 bitcells on a pitch of 1.94 um, every other one turned over, under the precharge. The cell is 5.51 um wide and 36.27 um tall (199.85 um2, the figure `column.area_um2`). WL0 is in the bottom cell, next to the pins, and WL15 in the top one. You build both GDS files and the plots with:

    python3 layout/column.py --output build/layout     # build/layout/column.gds and bitcell.gds
    klayout -zz -r layout/plot.py -rd gds=build/layout/bitcell.gds -rd png=doc/plots/bitcell_layout.png
    klayout -zz -r layout/plot.py -rd gds=build/layout/column.gds -rd png=doc/plots/column_layout.png

The precharge stands 0.45 um above the supply row of the top cell, in the same n-well strip. Both charge devices (2/0.15 um) lie on one horizontal diffusion as BL, gate, VDD, gate, BLB, so they share the VDD contact column, which li1 joins to the supply row below. The equalizer (1/0.15 um) lies above them on a diffusion of its own, between the same BL and BLB contact columns. The three gates are one poly shape, contacted above the equalizer on the axis and strapped to the PRE_N line in met2. The BL and BLB contact columns reach the met1 bitlines through li1 jogs under the VDD lines, just above the supply row. The VSS lines run the whole height on both long edges, so a column tiled beside this one sees VSS, and a met2 strap below the bottom cell joins them.

| Port | Layer | Place |
|---|---|---|
| BL, BLB | met1 | bottom ends of the bitlines, 1.74 um left and right of the axis |
| WL0 to WL15 | met2 | lines across the full width, one a cell, WL0 at the bottom |
| PRE_N | met2 | line across the full width at the top |
| VDD | met1 | bottom end of the left VDD line; the right one is joined through every supply row |
| VSS | met1 | bottom end of the left VSS line; the right one is joined by the strap |

Every port is a shape of the top cell with a pin shape and a text label. `tests/test_column_layout.py` checks the mirror image of the bitcell, the channel sizes against the schematics, the wordlines across both bitlines, the order of the wordlines and the port labels.

### Extracted figures

`signoff extract signoff/column.toml column` writes the flat extraction to `build/extracted/column.spice`, with 65.8 fF of wiring capacitance in all. The bitline capacitances are:

| Coupling of the line to | BL (fF) | BLB (fF) |
|---|---|---|
| VSS | 2.740 | 2.740 |
| VDD | 1.947 | 1.947 |
| the 16 wordlines | 1.251 | 1.251 |
| the largest single wordline (WL15) | 0.083 | 0.083 |
| the storage nodes on its own side | 0.744 | 0.717 |
| the storage nodes on the other side | 0.154 | 0.163 |
| the other bitline | 0.063 | 0.063 |
| PRE_N | 0.049 | 0.049 |
| total | 6.948 | 6.931 |

A wordline carries 1.92 fF (1.94 fF for WL0 and 1.91 fF for WL15), of which 0.60 fF is coupling to the wordline that shares its bitline contact row. WL7, in the middle, couples 0.48 fF to VDD and 0.33 fF to VSS. PRE_N carries 1.12 fF, and each storage node 0.84 to 0.96 fF. The capacitors that the schematics held before the layout estimated 8.4 fF of wire a bitline, 1.0 fF on PRE_N, 0.5 fF a wordline and 0.3 fF a storage node, so the wordline and the storage nodes are about four and three times the estimate, and the bitline is lower.

### Sign-off of the column

`signoff/column.toml` holds one row, `column_read`, on the extracted column. Its bench, `benches/column.sp`, is written by `scripts/write_column_bench.py`. It drives PRE_N through a sky130_fd_sc_hd__buf_4 and each wordline through a buf_2 from 50 ps edges with the sequencer's timing, writes through 7.6 kOhm to VSS (the write driver's stack and the mux at mid-rail at fs_hot, its weakest corner), and loads each bitline with 67.7 fF, the extracted mux, sense amplifier and write driver seen from the column in a read (`scripts/bitline_load.py`). It writes each value into every cell and reads it back, each read right after a write of the other value into the next cell, so that the line that must stay high was just pulled to VSS and has had only the 1.0 T of precharge before the wordline. A read is an error when the split as the wordline falls is of the wrong sign or under 60 mV.

`signoff run signoff/column.toml` ends in SIGNOFF PASS in the CI run on a clean clone of ec462d5: DRC in the kit's KLayout deck and in Magic's full rules, LVS (netgen matches 99 transistors), the extraction, the LEF view, `column_read` at every corner, and the planted fault `tests/faults/mirrored_wordline_pin.patch`, a sign slip that puts the wordline pin of each turned-over cell on its neighbour's wordline, which LVS catches.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| smallest split as the wordline falls (mV) | 905 | 711 | 1085 | 975 | 504 |

## Write driver

![wdriver layout](plots/wdriver_layout.png)

`wdriver` holds the ten devices of `spice/wdriver.spice` in one cell of 7.56 by 14.53 um (109.8 um2, the figure `wdriver.area_um2`). You build it with `python3 layout/wdriver.py --output build/layout`, which writes `build/layout/wdriver.gds`. Every device has one finger and its own guard ring, as in the mux. The two enable devices (1/0.15 um) form the top row. Below them, the data row holds the SBLB data device, the two clamps and the SBL data device, all 1/0.15 um and turned over so that their gates point down, with their rings overlapping. The two inverters sit below the data row, WE on the left and DIN on the right. Their NMOS devices (0.42/0.15 um) form one row and their PMOS devices (0.84/0.15 um) the row below, in one n-well.

The SBLB stack is on the left and the SBL stack is its mirror image, so the two sense bitlines see the same wiring. In each stack the enable device's inner strap runs down to the data device's inner strap, and a met1 bar in the gap between the rows carries this stack node on to the clamp beside it. The sense bitline leaves the enable device's outer strap in a short stub that ends level with that bar. Gate lines run in met2 between the data row and the inverters (WE_N, DIN and WE, top to bottom) and below the PMOS row (DIN and WE). The vertical links are in met1. DIN runs up the left column to the SBLB data gate, and DIN_N runs from the inverter drains up the right column to the SBL data gate. WE_N goes round the left side to the clamps, and WE comes down the right side from the bar over the enable gates. Each NMOS ring is joined to the rings of the next row in met1, and the PMOS rings overlap.

| Port | Layer | Place |
|---|---|---|
| SBL, SBLB | met1 | stub below the outer strap of each enable device, SBLB on the left |
| WE | met1 | bar across the top, over both enable gates |
| DIN | met2 | upper track below the PMOS row |
| VDD | met1 | left side of the WE inverter's PMOS guard ring |
| VSS | met1 | outer side of the SBLB data device's guard ring |

The extraction (`signoff extract signoff/wdriver.toml wdriver`) holds 17.0 fF of wiring capacitance. Each sense bitline couples 0.27 fF to its own stack node. SBL carries 0.288 fF to VSS and 0.032 fF to WE, and SBLB carries 0.292 fF and 0.026 fF, because the WE link runs down the SBL side. The clamps keep the stack nodes still while WE is low (doc/notes/write-driver-stack-coupling.md).

### Sign-off of the write driver

`signoff/wdriver.toml` holds one row, `write_drive`, on the extracted driver. Its bench, `benches/write.sp`, places the driver on the sense bitlines of the extracted mux, with pair 0 selected into the extracted column and the dummy column on pair 1.

| Part | Value | Source |
|---|---|---|
| SBL, SBLB | 55.8 fF each, kept through the writes | extracted sense amplifier and write driver in the read phase, `scripts/bitline_load.py` |
| PRE_N, WL_EN, WE, DIN | sky130_fd_sc_hd__buf_2 from 50 ps PWL edges | write timing of doc/sequencer.md |
| WL0, WL15 | sky130_fd_sc_hd__and2_2 of WL_EN and a row select | |
| SEL0, SEL0_N, SEL1, SEL1_N | sky130_fd_sc_hd__inv_1 | |
| read split | 60 mV held through 100 Ohm from 1.1 T to 2.5 T | |

The bench runs seven operations of 4 T back to back. The first five are writes of 1, 0 and 1 into cell 0 (WL0, nearest the mux) and of 0 and 1 into cell 15. Each write after the first finds the cell holding the opposite value and the bitlines just after a write of that value. A write is an error when the cell's storage nodes are on the wrong side of VDD/2 as WL falls, or when either node is more than 10 % of VDD from its rail at 4.0 T. The last two operations are reads with WE low and DIN toggling every 0.5 ns. The split is held positive, then negative, and released at 2.5 T. A second mux and column without the driver hold the same split and cell states. A read is an error when the driver's path moves the split by more than 1 mV beyond what this reference path does between 2.5 T and 4.0 T. Every failed measure counts as an error. The bench prints `errors` and, when both reads were measured, `largest_drift_mv` for the driver and `path_drift_mv` for the whole path.

`signoff run signoff/wdriver.toml` ends in SIGNOFF PASS in the CI run on a clean clone of ec462d5: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS match (10 devices and 6 ports), extraction, the LEF view, and `write_drive` met at every corner on the extracted driver, mux and column.

| Corner | errors | driver's shift of the split (mV) | whole path's shift (mV) |
|---|---|---|---|
| tt | 0 | 0.064 | 0.064 |
| ss_cold | 0 | 0.044 | 0.044 |
| ff_hot | 0 | 0.096 | 0.474 |
| sf_cold | 0 | 0.050 | 0.050 |
| fs_hot | 0 | 0.077 | 0.547 |

At the hot corners most of the path's shift comes from the leakage of the column's access devices. A driver without the clamps moved the split by 1.57 mV at tt, on the schematic column.

## LEF views

Every drawn cell is handed to the level above as a LEF view, `build/lef/CELL.lef`, next to its GDS. `make layout` writes the views of `colmux`, `sense_amp`, `column` and `wdriver` after their layouts, and you can write one alone with:

    python3 layout/lef.py build/layout/colmux.gds --output build/lef/colmux.lef

The script reads the GDS in one batch Magic session and writes the macro with `lef write -pinonly`. Magic's script and log are kept in `build/lef/CELL/`. The macro is a block (CLASS BLOCK) with no site, and its SIZE is the bounding box of the layout. Magic keeps every shape in the layout's own coordinates and gives the offset of the lower-left corner in ORIGIN.

A PIN is the pin shape (datatype 16) under a port label of the top cell, on that label's metal, and nothing more. Every other shape of li1 and metal is written under OBS, the rest of each port's net included, together with the wells. A router can therefore reach a port only at its pin shape and must keep clear of everything else in the cell. In `colmux` each bitline pin is the 0.23 by 0.30 um piece of met1 strap in the gap between the rows.

| Cell | Layout (um) | LEF SIZE (um) | Pins |
|---|---|---|---|
| colmux | 6.85 by 9.345 | 6.85 by 9.345 | 12 |
| sense_amp | 56.82 by 59.96 | 56.82 by 59.96 | 11 |
| column | 5.51 by 36.27 | 5.52 by 36.27 | 21 |
| wdriver | 7.56 by 14.525 | 7.56 by 14.525 | 6 |

The script fails when Magic fails, when it writes no LEF, or when the macro lacks a PIN for a port label. Magic itself exits with 0 after a failed command and reads a missing GDS as an empty cell, so the script traps those errors in its own Tcl and counts the pins afterwards. `tests/test_lef.py` checks the pin count against small LEF files in `tests/cases/lef/` and runs Magic on a cell of one strap.

Each configuration names the view with its `lef` key, and the `lef` check of `signoff run signoff/colmux.toml --only lef` (and of `sense_amp`, `column` and `wdriver`) compares the size, the pins and the cover with the layout. The column's view is 10 nm wider than its layout (5.52 against 5.51 um), which the check allows for a block. A new cell drawn to `build/layout/CELL.gds` needs only its name in `DRAWN` in the Makefile and the `lef` key in its configuration.

Note that Magic writes no DIRECTION or USE, so VDD and VSS appear as signal pins. In `sense_amp` only the labelled rails are pins (the outer met3 rail on the left for VSS and the inner one on the right for VDD), and the other two rails are under OBS. A plain `lef write` without `-pinonly` would make each pin the whole net on every layer, wells included.
