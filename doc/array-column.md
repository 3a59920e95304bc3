# Bitline column

The column holds 16 six-transistor cells on one bitline pair, a PMOS precharge with an equalizer, and the estimated bitline wire. A 2:1 transmission-gate mux passes the selected pair to the sense bitlines SBL and SBLB, and a write driver pulls one sense bitline low through the mux. Every device is a plain nfet_01v8 or pfet_01v8 at 1.8 V, and none of the kit's SRAM devices is used.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| bitcell | BL BLB WL VDD VSS | 6T cell, Q on the BL side |
| precharge | BL BLB PRE_N VDD | two precharge PMOS and one equalizer PMOS, bodies at VDD |
| colmux | BL0 BLB0 BL1 BLB1 SEL0 SEL0_N SEL1 SEL1_N SBL SBLB VDD VSS | four transmission gates, pair 0 when SEL0 is high, pair 1 when SEL1 is high |
| wdriver | SBL SBLB WE DIN VDD VSS | DIN inverter and two NMOS pull-down stacks |
| column | BL BLB WL0 ... WL15 PRE_N VDD VSS | level with 16 bitcells, one precharge and the bitline wire |

A cell storing Q = 1 keeps BL high during a read and discharges BLB. With WE high, DIN = 1 pulls SBLB low, so the addressed cell stores Q = 1, and DIN = 0 pulls SBL low. With WE low both stacks are off. The enable device is placed on the bitline side of each stack, so a DIN edge never couples onto a floating sense bitline.

## Sizes

| Device | W/L (um) | Basis |
|---|---|---|
| cell access | 0.42/0.5 | read current of 38 to 82 uA over the corners (67 uA at tt) |
| cell pull-down | 0.42/0.15 | cell ratio 3.3 |
| cell pull-up | 0.42/0.8 | pull-up ratio 0.63 |
| precharge | 2/0.15 | 4.7 kOhm um in triode at ss_cold, so 2.3 kOhm per line |
| equalizer | 1/0.15 | balances what the precharge leaves |
| mux PMOS | 2/0.15 | carries the pass gate near VDD, where the NMOS is off |
| mux NMOS | 1/0.15 | carries the write pull-down |
| write stacks | 1/0.15, two in series | empties the selected line in about 0.3 ns, long before the wordline |

The access device is long because a minimum-length access gives over 120 uA at tt, which moves the bitline faster than the wordline edges can resolve. Its current falls only slowly with length (91 uA at 0.3 um, 67 uA at 0.5 um at tt), so 0.5 um was chosen to leave the write margin intact. The gm/ID tables built by `scripts/gmid.py` give pfet_01v8 at L = 0.15 um about 21 uA/um at |VGS| = 1.6 V and |VDS| = 0.1 V at sf_cold and ss_cold, and the precharge and mux PMOS widths follow from that figure.

## Estimated loads

Until the cells are drawn, their schematics carry wire capacitors to VSS (to VDD in the precharge, whose strap lies over its own n-well).

| Wire | Value | Assumption |
|---|---|---|
| BL, BLB | 8.4 fF each | 2.5 um cell pitch along the bitline in met1, 16 cells and the stub to the mux, 0.2 fF/um |
| Q, QB | 0.3 fF each | about 2 um of li1 strap and cross-coupling |
| WL | 0.5 fF per cell | about 3 um of poly and met2 across the cell |
| PRE_N | 1.0 fF | strap across the three precharge gates |
| DIN_N | 0.5 fF | inverter to the SBL stack |

The mux is drawn (see `doc/layout.md`), so its schematic carries no wire capacitor, and every simulation of the whole path uses its extraction.

With the junctions, the column with its precharge loads each bitline with 14.9 fF at tt, and with 23.8 fF seen from SBL through the schematic mux, as `scripts/bitline_load.py` measures by a 1 MHz probe. The same script measures the sense amplifier and write driver seen from SBL in the read phase (27.9 fF at tt, with the extracted capacitor estimate). The offset, noise, stability and mux benches stand in for the cells and the sense amplifier with capacitors of those sizes, and `tests/test_bitline_load.py` holds them to the circuits.

## Measured behaviour

The figures below come from a design-time transient testbench, run once at each corner through `signoff sim` and not kept in the project, with a column, a dummy column whose wordlines stay low, the mux, the write driver and 15 fF on each sense bitline, driven through sky130_fd_sc_hd__inv_2 cells with 80 ps input edges and the 2.5 ns operation timing. It writes 1 and reads, writes 0 and reads, on cells 0 and 5, and then reads each cell with a 1.25 ns wordline. Every cell starts from a defined state, and the initial transient solution converged at each corner. Every write and read gave the expected state and polarity. In CI the column is covered by the `function`, `pattern` and `read` benches.

| Figure | tt | ss_cold | sf_cold | fs_hot | ff_hot |
|---|---|---|---|---|---|
| write time, WL 50% to Q = QB (ps) | 97 | 109 | 87 | 156 | 99 |
| restore after a write, PRE_N 50% to VDD - 5 mV (ps) | 583 | 821 | 797 | 617 | 479 |
| bitline below VDD 1.25 ns after PRE_N falls (mV) | 0.005 | 0.16 | 0.12 | 0.012 | 0.001 |
| sense bitline below VDD at the same time (mV) | 0.008 | 0.26 | 0.20 | 0.020 | 0.001 |
| bitline discharge rate on a read (mV/ps) | 2.00 | 1.56 | 2.37 | 0.97 | 2.41 |
| WL 50% to 60 mV on the bitline (ps) | 66 | 81 | 59 | 124 | 60 |
| read bump on the 0 node, peak over all reads (mV) | 196 | 196 | 179 | 173 | 212 |
| mux on resistance, both ends 50 to 60 mV below VDD (kOhm) | 1.81 | 2.41 | 2.46 | 1.91 | 1.50 |

The mux resistance is the same from BL and from BLB. With both ends at mid-supply it rises to 220 kOhm at sf_cold and 870 kOhm at ss_cold, because neither device has overdrive there at 1.62 V and -40 C. The mux never has to pass a level there, since a write drives the sense side to ground and the precharge restores the cell side first. The read bump is the peak of the node storing 0, and it stays below 0.22 V. No read flipped a cell, including the reads with a 1.25 ns wordline.

Note that the bitlines float above VDD after PRE_N rises, by about 50 mV on the selected pair at tt, 60 mV at ff_hot, and up to 120 mV on the lighter dummy pair, because the PRE_N edge couples through the gate capacitance of the precharge devices. The step is common mode and is stored with the offset while AZ is still closed.

The rates at sf_cold and ff_hot are above the 2 mV/ps that the architecture estimates for a 45 fF bitline, because the bitline in that testbench was lighter. The wordline pulse that gives 60 mV is then only about 60 ps past the wordline's 50% point at sf_cold and ff_hot, which is comparable to the wordline's own 10 to 90% edge of about 50 ps, so the swing there is sensitive to the wordline pulse's shape.

With all 16 cells storing 0 on the selected pair, leakage moves the differential by at most 0.03 mV (ff_hot) from PRE_N rising to the sense time.
