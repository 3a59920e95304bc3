* VPP coupling capacitor, extracted estimate
* Values from the extraction of the two capacitors as drawn in sense_amp, with their VSS shields
* and substrate tap ring (doc/notes/vpp-bottom-plate.md).
.subckt vppcap_estimate A B VSS
ccouple A B 150.95f   $ 32 fingers of 12.5 um in met1 to met4 with stacked vias, 0.3 um apart
cbottoma A VSS 13.82f $ plate A to the substrate and the shields
cbottomb B VSS 13.82f $ plate B, same as cbottoma
.ends vppcap_estimate
