* Auto-zeroed preamplifier
* FBP and FBN are the far ends of the auto-zero switches. Join FBP to OUTN and FBN to OUTP
* in the level above, so that a testbench can break the loop there.
.subckt preamp SBL SBLB CAPP CAPN INP INN OUTP OUTN FBP FBN ISOLATE AZ PA_EN EQ VDD VSS

* control inverters
xisolatep isolate_n ISOLATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives two keeper gates only
xisolaten isolate_n ISOLATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device
xazp az_n AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                $ drives the AZ PMOS halves and NMOS dummies, edge under 100 ps
xazn az_n AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ half the PMOS width

* isolation switches
xisop CAPP ISOLATE SBL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ about 3 kOhm near VDD, tau with Cs under 0.3 ns
xison CAPN ISOLATE SBLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ same as xisop

* plate keepers
* ISOLATE rises at 4.0 T of every read, so each keeper pulls its plate back to VDD after a
* full-swing read before AZ closes or the next read starts (doc/notes/full-swing-recovery.md).
xkeepp CAPP isolate_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ back to back at fs_hot 0.84 um left the thresholds after a 1 and after a 0 3.1 mV apart, 1.5 um 1.8 mV; 2 um cost 6 fJ a read more
xkeepn CAPN isolate_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ same as xkeepp

* plate clamps
* Stop a plate about a PMOS threshold below VDD, so that a full-swing read cannot pull its gate
* below ground, where the auto-zero switch leaks the stored charge away. Each clamp is off while
* its plate is within a few hundred millivolts of VDD, as in every read at the searched swing.
xclampp CAPP CAPP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device; 1 um clamped no better
xclampn CAPN CAPN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same as xclampp

* input pair
xinp OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ 10.7 uA/um at tt, gm/ID 7 (gm/ID table, L 1); 1.8 um, 1.5 times the first cut, for the gain at SAE that the extracted column's lighter bitline needs (doc/notes/offset-margin.md)
xinn OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ same as xinp

* diode loads
xloadp OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ 6.1 uA/um at tt, gm/ID 3.7 (gm/ID table, L 1.5), so the load takes the overdrive; same W/L as the pair keeps V_az and sets 19.0 uA a branch at tt
xloadn OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1.5 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ same as xloadp

* cross-coupled helpers
xhelpp OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=1.5 ad=0.3915 as=0.3915 pd=3.28 ps=3.28   $ 0.75 of the diode's gm at the same L, so the differential load stays positive; A about 9.6 at tt
xhelpn OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.35 l=1.5 ad=0.3915 as=0.3915 pd=3.28 ps=3.28   $ same as xhelpp

* output equalizer
* Short the outputs whenever AZ is open outside a read's amplify phase, so that neither the last
* decision nor the preamplifier's own offset at its outputs reaches the next one. The az_n device
* in each stack keeps the outputs apart while AZ is closed, whatever the order of the two edges
* (doc/notes/idle-and-reset.md).
xequalizep OUTP EQ equalize_p VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.6   $ lvt; 2 um clears the outputs of a full-swing read by 5.0 T at fs_hot, where 1 um left 2.3 mV of offset; 4 um loads the outputs, and the model's sigma at fs_hot rose from 5.27 to 5.80 mV
xguardp equalize_p az_n OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.3 as=0.58 pd=2.6 ps=4.58    $ same as xequalizep
xequalizen OUTN EQ equalize_n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.6   $ mirror image of xequalizep
xguardn equalize_n az_n OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.3 as=0.58 pd=2.6 ps=4.58    $ same as xequalizep

* switched tail
xtail tail PA_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=6.58 ps=6.58   $ triode switch, VDS 13.7 mV at ff_hot

* auto-zero switches
xazpn INP AZ FBP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt, conducts at V_az of 0.6 V at the cold corners; 2 um settles the loop at ss_cold before AZ opens
xazpp INP az_n FBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ standard threshold, so that an output left at VDD by a full-swing read does not leak into the floating gate; the NMOS half sets the resistance
xaznn INN AZ FBN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as xazpn
xaznp INN az_n FBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as xazpp

* charge injection dummies
xdumpn INP az_n INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half of xazpn, takes back the channel charge it leaves on INP
xdumpp INP AZ INP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ half of xazpp
xdumnn INN az_n INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xdumpn
xdumnp INN AZ INN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ same as xdumpp
.ends preamp
