* Bitline precharge and equalizer
.subckt precharge BL BLB PRE_N VDD

* charge and equalize
xcharge_bl BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ about 2.3 kOhm at ss_cold, restores a written bitline within 1.25 ns
xcharge_blb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xcharge_bl
xequalize BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ half the charge devices, only removes what they leave unequal
.ends precharge
