* sense_amp as a schematic, each coupling capacitor inside its own vppcap instance
.subckt vppcap A B VSS
ccouple A B 79.91f
cbottoma A VSS 3.89f
cbottomb B VSS 3.89f
.ends vppcap

.subckt sense_amp SBL SBLB ISOLATE AZ PA_EN SAE DOUT DOUT_N VDD VSS
xpreamp SBL SBLB capp capn inp inn outp outn outn outp ISOLATE AZ PA_EN VDD VSS preamp
xcapp capp inp VSS vppcap
xcapn capn inn VSS vppcap
.ends sense_amp
