* VPP coupling capacitor, pins only
* The drawn capacitor is a black box in LVS; its coupling and bottom-plate capacitances come
* from the extraction of the cell that holds it. spice/vppcap_estimate.spice is the view for
* benches that place the capacitor outside the drawn sense amplifier.
.subckt vppcap A B VSS
.ends vppcap
