* StrongARM latch
.subckt strongarm INP INN SAE OUTP OUTN VDD VSS

* clocked tail
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two fingers of 2, a switch under the pair's width, so the pair sets the current

* input pair
xinp drainp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ lvt at L 0.25, whose lower threshold than at L 0.5 keeps sense_delay under 2 ns at ss_cold on the extraction; 1.25 um2 in two fingers of 2.5, which with the 2 by 0.15 cross-coupled NMOS took the model's sigma at fs_hot from 5.27 to 4.25 mV
xinn drainn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ same as xinp

* cross-coupled inverters
xnp OUTN OUTP drainp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ regeneration gm; twice the area of 1 by 0.15, whose threshold sigma gave half of the latch's input offset, and L 0.15, since 2 by 0.3 slowed the decision at ss_cold so that a 40 mV read missed
xnn OUTP OUTN drainn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as xnp
xpp OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ holds the winning output high
xpn OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ same as xpp

* reset devices
xresetop OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ outputs high within 0.5 ns of SAE falling
xreseton OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same as xresetop
xresetdp drainp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clears the pair's drains, so no decision is remembered
xresetdn drainn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xresetdp
.ends strongarm
