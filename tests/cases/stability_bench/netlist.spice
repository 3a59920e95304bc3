* Toy extraction of sense_amp and the preamplifier's schematic
* Each gate sees 100 fF to its plate and each output 100 fF to VSS, written in both orders and
* with two scale suffixes; the tail carries 5 fF.
.subckt sense_amp CAPP CAPN VSS
X0 outn inp xpreamp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X1 outp inn xpreamp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
C0 capp inp 60f
C1 inp capp 0.04p
C2 capn inn 60f
C3 inn capn 0.04p
C4 outp VSS 75f
C5 VSS outp 2.5e-14
C6 outn VSS 75f
C7 VSS outn 2.5e-14
C8 xpreamp_tail VSS 5f
.ends sense_amp

.subckt preamp CAPP CAPN INP INN OUTP OUTN FBP FBN VSS
gforwardp OUTN VSS INP VSS 1m
gforwardn OUTP VSS INN VSS 1m
routp OUTP VSS 100k
routn OUTN VSS 100k
rswitchp FBP INP 10k
rswitchn FBN INN 10k
rtail tail VSS 1k
.ends preamp
