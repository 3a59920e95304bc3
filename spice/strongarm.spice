* StrongARM latch
.subckt strongarm INP INN SAE OUTP OUTN VDD VSS

* clocked tail
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 2x the pair's width, so the pair sets the current

* input pair
xinp drainp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt: Vth about 0.65 V at ss_cold between the table's L 0.15 and 0.5, 0.1 V under the inputs; 0.5 um2 for sigma near 10 mV
xinn drainn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as xinp

* cross-coupled inverters
xnp OUTN OUTP drainp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ regeneration gm, half the pair
xnn OUTP OUTN drainn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ same as xnp
xpp OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ holds the winning output high
xpn OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ same as xpp

* reset devices
xresetop OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ outputs high within 0.5 ns of SAE falling
xreseton OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ same as xresetop
xresetdp drainp SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clears the pair's drains, so no decision is remembered
xresetdn drainn SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xresetdp
.ends strongarm
