* Toy extraction with wiring on a net that the schematic does not name
.subckt sense_amp CAPP CAPN VSS
C0 capp inp 100f
C2 capn inn 100f
C4 outp VSS 100f
C6 outn VSS 100f
C9 net_3_0_3_m2 VSS 1f
.ends sense_amp

.subckt preamp CAPP CAPN INP INN OUTP OUTN FBP FBN VSS
rtail tail VSS 1k
.ends preamp
