* Two plates in series under a top cell, with a kit device that holds no capacitor
* Expected: 1.2 pF from each plate pair, 1.2 fF of each bottom plate, 3.3 fF on mid, 2.5 fF on OUT

.subckt plate A B VSS
ccouple A B 1.2p        $ plate to plate
cbottom A VSS 1.2f ; bottom plate
.ends plate

.subckt pair P N VSS params: scale=1
xleft P mid VSS plate
xright mid N VSS plate
* the value on its own continuation line
cmid mid
+ 0
+ 3.3f
.ends pair

.subckt top IN OUT VSS
xpair IN OUT
+ VSS pair
xdevice IN OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
cload OUT gnd 2.5e-15
.ends top
