* Toy extraction with the capn comb cut off from inn
.subckt sense_amp CAPP CAPN VSS
C0 capp inp 100f
C2 capn net_3_0_3_m2 100f
C4 outp VSS 100f
C6 outn VSS 100f
.ends sense_amp

.subckt preamp CAPP CAPN INP INN OUTP OUTN FBP FBN VSS
rtail tail VSS 1k
.ends preamp
