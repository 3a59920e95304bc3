* Small sense amplifier for the device map
.subckt sense_amp AZ VDD VSS
xpreamp inp outn AZ VSS preamp
xlatch outp VSS strongarm
.ends sense_amp

.subckt preamp INP OUTN AZ VSS
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsw INP AZ OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends preamp

.subckt strongarm INP VSS
xinp drainp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25
.ends strongarm
