* VPP coupling capacitor, extracted estimate
* Values from the extraction of the two capacitors as drawn in sense_amp, with their VSS shields
* and substrate tap ring (doc/notes/vpp-bottom-plate.md).
.subckt vppcap_estimate A B VSS
ccouple A B 87.75f    $ 24 fingers of 9.7 um in met1 to met4 with stacked vias, 0.3 um apart
cbottoma A VSS 9.76f  $ plate A to the substrate and the shields
cbottomb B VSS 9.76f  $ plate B, same as cbottoma
.ends vppcap_estimate
