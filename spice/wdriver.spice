* Write driver
.subckt wdriver SBL SBLB WE DIN VDD VSS

* data inverter
xinvert_p DIN_N DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the NMOS, drives two gates only
xinvert_n DIN_N DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum width

* write enable inverter
xwe_p WE_N WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ as xinvert_p, drives the two clamps only
xwe_n WE_N WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum width

* pull-down stacks
* The enable device sits on the bitline side, so that a DIN edge never reaches a floating sense bitline.
xenable_sbl SBL WE STACK_SBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28        $ stack of two with the mux NMOS still empties 40 fF well before the wordline
xdata_sbl STACK_SBL DIN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58      $ same as xenable_sbl
xenable_sblb SBLB WE STACK_SBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28     $ same as xenable_sbl
xdata_sblb STACK_SBLB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58      $ same as xenable_sbl

* stack clamps
* A DIN edge kicks the stack node of the data device that turns off, and the stack node's wiring
* beside the enable device carries the kick into the sense bitline, so each stack node is held at VSS while WE is low.
xclamp_sbl STACK_SBL WE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ the stack device, which shares the data devices' ring pitch
xclamp_sblb STACK_SBLB WE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same as xclamp_sbl
.ends wdriver
