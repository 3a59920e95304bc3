* NAND set-reset latch
.subckt srlatch S_N R_N Q QB VDD VSS
* set side: Q = NAND(S_N, QB)
xpq1 Q S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ twice the 0.42 um unit NMOS for the hole mobility; each pull-up drives alone
xpq2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ same as xpq1
xnq1 Q QB nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12   $ two in series, twice the inverter's 0.42; the feedback device sits on top
xnq2 nq S_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26   $ S_N device next to ground, so its gate load does not depend on the stored state

* reset side: QB = NAND(R_N, Q)
xpb1 QB R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of xpq1
xpb2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ mirror of xpq2
xnb1 QB Q nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12   $ mirror of xnq1
xnb2 nb R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26   $ mirror of xnq2

.ends srlatch
