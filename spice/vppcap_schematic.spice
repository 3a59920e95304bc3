* VPP capacitor for schematic runs
* Values estimated before the 32-finger capacitor was drawn: the model's coupling of 32 fingers of
* 13.6 um, and 2.3 times the model's bottom plate, the ratio that extraction gave on the 24-finger
* capacitor (doc/notes/vpp-bottom-plate.md). The drawn capacitor's extraction is in vppcap_estimate.
.subckt vppcap A B VSS
ccouple A B 151f     $ plate to plate
cbottoma A VSS 14.6f $ plate A to the substrate and the shields
cbottomb B VSS 14.6f $ same as cbottoma
.ends vppcap
