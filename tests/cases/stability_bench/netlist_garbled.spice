* Toy extraction with a capacitor value that is no number
.subckt sense_amp CAPP CAPN VSS
C0 capp inp 1.0.0e-13
C2 capn inn 100f
.ends sense_amp

.subckt preamp CAPP CAPN INP INN OUTP OUTN FBP FBN VSS
rtail tail VSS 1k
.ends preamp
