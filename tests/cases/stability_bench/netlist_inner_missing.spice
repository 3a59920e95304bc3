* Toy extraction with an inner net that the preamplifier's schematic lacks
.subckt sense_amp CAPP CAPN VSS
C0 capp inp 100f
C2 capn inn 100f
C8 xpreamp_bias VSS 5f
.ends sense_amp

.subckt preamp CAPP CAPN INP INN OUTP OUTN FBP FBN VSS
rtail tail VSS 1k
.ends preamp
