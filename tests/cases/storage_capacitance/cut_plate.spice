* sense_amp with the capn comb cut off from its pin, left on an unnamed net
.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN SAE DOUT DOUT_N VDD VSS
Cw0 capp inp 8.0e-14
Cw1 net_3_0_3_m2 inn 8.0e-14
Cw2 capn VSS 3.9e-15
Rfloat0 net_3_0_3_m2 0 1e15
.ends sense_amp
