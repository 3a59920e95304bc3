* sense_amp, flat as an extraction writes it, capp to inp the smaller
.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN SAE DOUT DOUT_N VDD VSS
X0 outn inp xpreamp_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=0.5
X1 outp inn xpreamp_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=0.5
Cw0 capp inp 20fF
Cw1 inp capp 0.015p
Cw2 capp VSS 3.9e-15
Cw3 inp VSS 4.1e-15
Cw4 capn inn 3.0e-14
Cw5 inn capn
+ 10f
Cw6 capp capn 2.0e-16
Cw7 inp inn 5.0e-17
Rfloat0 net_3_0_3_m2 0 1e15
.ends sense_amp
