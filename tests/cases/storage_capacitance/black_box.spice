* sense_amp with pins-only capacitors, so no capacitor joins the plates
.subckt vppcap A B VSS
.ends vppcap

.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN SAE DOUT DOUT_N VDD VSS
xcapp capp inp VSS vppcap
xcapn capn inn VSS vppcap
ccapp capp VSS 0.5f
.ends sense_amp
