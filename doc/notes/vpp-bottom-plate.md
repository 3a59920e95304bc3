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

None yet. `spice/vppcap.spice` keeps the model's values until the sense amplifier is drawn, when
the capacitors' values come from its extraction. The bottom plate on the gate side is about 10 %
of the coupling rather than 5 %, so the attenuation alpha of the offset budget will fall when the
sense amplifier is extracted.
