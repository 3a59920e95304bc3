# Layout

The drawn cells come from one gdstk script, `layout/draw.py`. It takes its transistors from Magic's own sky130 generators, run once in a batch Magic session, places them, and draws every wire at coordinates chosen by hand. Each cell is one function of the script, so the sense amplifier is added beside the column mux and the VPP capacitor. You build the layouts and their plot with:

    make layout          # build/layout/colmux.gds and build/layout/vppcap.gds
    make layout-plots    # doc/plots/colmux_layout.png, through klayout -zz and layout/plot.py

The generated device GDS files stay under `build/layout/devices/`. `make setup` installs gdstk, and CI runs `make layout` before the sign-off runs, because `signoff/bamvel.toml` simulates the extracted mux.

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
| each bitline | 12.9 fF beside one precharge instance per pair | cells and wire of the column, `scripts/bitline_load.py` |
| split source | PWL through 5 kOhm on every line, 100 ps edges | leaves each line within 1 mV of its split at the decision |
| SBL, SBLB | 18.9 fF each | sense amplifier and write driver in the read phase, `scripts/bitline_load.py` |
| PRE_N, SEL0, SEL0_N, SEL1, SEL1_N | sky130_fd_sc_hd__inv_1 from 50 ps PWL edges | |

The bench runs four cases of 3 ns in one transient. Each case precharges all four lines for 1 ns, splits them 0.25 ns later, and is judged 1.25 ns after the split. With SEL0 high, pair 0 is split positive and then negative. With SEL1 high, pair 1 is split the same way. The other pair always holds the opposite split, so a mux that passes the wrong pair, or both, gives the wrong sign or a small split. A case is an error when SBL - SBLB has the wrong sign or is less than half the swing (30 mV at 60 mV, six times the 5 mV offset sigma of the sense path), and a failed measure counts as an error too. The bench prints `errors` and, when every case was measured, `smallest_split_mv`. `tests/test_mux_bench.py` runs the bench's own control block on known waveforms.

`signoff run signoff/colmux.toml -j 2` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck and in Magic's full rules, LVS match, extraction, `mux_read` met at every corner on the extracted netlist, and the planted layout fault caught. The fault, `tests/faults/crossed_select_lines.patch`, wires the NMOS gates of the mirrored half to each other's select lines, and LVS reports the two devices wired differently.

| Corner | errors | smallest sense split (mV) |
|---|---|---|
| tt | 0 | 59.37 |
| ss_cold | 0 | 59.21 |
| ff_hot | 0 | 59.38 |
| sf_cold | 0 | 59.22 |
| fs_hot | 0 | 59.25 |

In `signoff/bamvel.toml` the mux has its layout and `parasitics = "c"`, so every bench of the whole path simulates the extracted mux. `signoff sim signoff/bamvel.toml function --corner tt` gives 0 errors with it, and `signoff sim signoff/bamvel.toml read -j 2` gives 0 errors for `read` and `read_40mv` at all five corners. The offset, noise, delay, kickback, energy and stability rows have not been run on the extracted mux yet.

## VPP capacitor

`vppcap(fingers, length)` draws the offset-storage capacitor as one GDS cell named `vppcap`, which the sense amplifier will hold twice. Plate A is the comb of even fingers with its spine below the finger field, and plate B the comb of odd fingers with its spine above it. Every finger and spine is drawn in met1, met2, met3 and met4, and the fingers are joined along their length by stacked via, via2 and via3. The cell has no li1, mcon or device. `length` is the facing length of neighbouring fingers, as in `model/vpp.py`, and the default of 24 fingers of 9.7 um gives a cell of 16.5 by 11.1 um.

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

`spice/vppcap.spice` still holds the coupling and bottom-plate values of `model/vpp.py`. It becomes a pins-only subcircuit when the sense amplifier is drawn.
