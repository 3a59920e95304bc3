* sense_amp with a capacitor value that is no number
.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN SAE DOUT DOUT_N VDD VSS
Cw0 capp inp 8.0.1e-14
Cw1 capn inn 8.0e-14
.ends sense_amp
