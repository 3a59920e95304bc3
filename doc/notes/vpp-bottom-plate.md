# VPP capacitance after extraction

## Seen

A scratch cell, not kept in the project, held the default `vppcap` (24 fingers of 9.7 um) and one
nfet_01v8 with its guard ring, so that LVS had a device and the substrate was tied. It passed DRC
in KLayout and Magic and LVS with the capacitor as a pins-only box. Its extraction with
`signoff extract` gave these figures against `python3 model/vpp.py`:

| Figure | Extracted (fF) | Model (fF) |
|---|---|---|
| plate to plate, 24 fingers of 9.7 um | 87.4 | 79.9 |
| plate B to the substrate | 9.1 | 3.9 |
| plate A to the substrate, with 0.7 fF of the test wiring | 9.8 | 3.9 |
| plate to plate, 12 fingers of 5 um | 22.4 | 19.7 |
| plate B to the substrate, 12 fingers of 5 um | 3.6 | 1.45 |

## Cause

The model counts each plate's half of the finger field's area under met1 and a fringe along the
outline. The extraction also counts the fringe from the sides of every met1 finger and from the
spines and finger ends outside the field. The coupling is 9 to 14 % above the model, which takes
one dielectric constant for the whole stack.

## Fix

`spice/vppcap.spice` is now the pins-only box that the drawn sense amplifier needs, and the values
come from extraction. Both spines of the cell now run its full width (doc/notes/capacitor-edges.md),
and a VSS shield of met1 to met4 stands beside each capacitor in `sense_amp`. A scratch cell, not
kept in the project, held the capacitor block exactly as `storage()` in `layout/sense_amp.py` draws it,
with one nfet_01v8 for LVS, and was extracted with `signoff extract`. The shield spacing was
chosen from these figures:

| Shield spacing (um) | Plate to plate (fF) | Each plate to VSS (fF) |
|---|---|---|
| 0.6 | 87.75 | 11.13 |
| 1.2 | 87.75 | 10.18 |
| 2.0 | 87.75 | 9.76 |

The layout uses 2.0 um, and `spice/vppcap_estimate.spice` holds 87.75 fF and 9.76 fF per plate for
the benches that place the capacitor outside the drawn cell. In `sense_amp` the gate node carries
10.9 fF to VSS in all, so alpha at tt fell from about 0.86 on the schematic to 0.76.

The larger bottom plates also load the sense bitlines more. `scripts/bitline_load.py`, with the
estimate, measures 27.9 fF from SBL in the read phase (27.1 to 28.1 fF over the corners) against
18.9 fF with the model's values, and `benches/mux.sp` now loads SBL and SBLB with 27.9 fF.

The capacitor is now 32 fingers of 12.5 um (doc/notes/offset-margin.md). Its extraction in
`sense_amp` gives 150.95 fF plate to plate and 13.82 fF from plate A to VSS, which
`spice/vppcap_estimate.spice` now holds for both plates, and `scripts/bitline_load.py` measures
41.42 fF from SBL in the read phase (40.5 to 41.6 fF over the corners), which `benches/mux.sp`
now carries.
