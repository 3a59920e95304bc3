* Toy sense amplifier schematic: a preamplifier and two storage capacitors
.subckt sense_amp CAPP CAPN VSS
xpreamp capp capn inp inn outp outn outn outp VSS preamp
xcapp capp inp VSS vppcap
xcapn capn inn VSS vppcap
.ends sense_amp
