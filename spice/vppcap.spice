* VPP coupling capacitor
.subckt vppcap A B VSS
ccouple A B 79.91f    $ 24 fingers of 9.7 um in met1 to met4 with stacked vias, 0.3 um apart (model/vpp.py)
cbottoma A VSS 3.89f  $ plate A's half of the footprint and outline over the substrate (model/vpp.py)
cbottomb B VSS 3.89f  $ plate B, same as cbottoma
.ends vppcap
