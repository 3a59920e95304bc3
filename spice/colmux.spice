* Two-to-one column mux
.subckt colmux BL0 BLB0 BL1 BLB1 SEL0 SEL0_N SEL1 SEL1_N SBL SBLB VDD VSS

* pair 0
xpass_n_bl0 BL0 SEL0 SBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ carries the write pull-down, where the PMOS is weak
xpass_p_bl0 BL0 SEL0_N SBL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ about 2.4 kOhm near VDD at sf_cold, where the NMOS is off
xpass_n_blb0 BLB0 SEL0 SBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ same as xpass_n_bl0
xpass_p_blb0 BLB0 SEL0_N SBLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same as xpass_p_bl0

* pair 1
xpass_n_bl1 BL1 SEL1 SBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ same as xpass_n_bl0
xpass_p_bl1 BL1 SEL1_N SBL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ same as xpass_p_bl0
xpass_n_blb1 BLB1 SEL1 SBLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ same as xpass_n_bl0
xpass_p_blb1 BLB1 SEL1_N SBLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same as xpass_p_bl0
.ends colmux
