Column mux passing a split of each pair in both select states
.include spice/precharge.spice
.param t=3n split_delay=1.25n edge=100p

* supplies
vdd vdd 0 {vdd}
vswing swing 0 {swing}

* cases of 3 ns: pair 0 positive and negative, then pair 1 positive and negative
* A case precharges for 1 ns, splits both pairs at 1.25 ns and is judged at 2.5 ns. The select
* changes 0.1 ns into the precharge of case 2.
vpre_n_b pre_n_b 0 pwl(0 {vdd} {0*t+1n} {vdd} {0*t+1n+50p} 0
+ {1*t} 0 {1*t+50p} {vdd} {1*t+1n} {vdd} {1*t+1n+50p} 0
+ {2*t} 0 {2*t+50p} {vdd} {2*t+1n} {vdd} {2*t+1n+50p} 0
+ {3*t} 0 {3*t+50p} {vdd} {3*t+1n} {vdd} {3*t+1n+50p} 0)
vsel0_b sel0_b 0 pwl(0 0 {2*t+0.1n} 0 {2*t+0.1n+50p} {vdd})
vsel1_b sel1_b 0 pwl(0 {vdd} {2*t+0.1n} {vdd} {2*t+0.1n+50p} 0)

* controls through kit inverters
xpre_n pre_n_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xsel0 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n sel0 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1
xsel1 sel1_b 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel1_n sel1 0 0 vdd vdd sel1_n sky130_fd_sc_hd__inv_1

* split sources: in each case one line of each pair falls by {swing}
* The 5 kOhm source leaves a line and its sense bitline within 1 mV of the split at the
* decision, so the bench judges the mux and not the source.
vbl0 bl0_source 0 pwl(0 {vdd} {1*t+split_delay} {vdd} {1*t+split_delay+edge} {vdd-swing} {2*t-edge} {vdd-swing} {2*t} {vdd}
+ {2*t+split_delay} {vdd} {2*t+split_delay+edge} {vdd-swing} {3*t-edge} {vdd-swing} {3*t} {vdd})
vblb0 blb0_source 0 pwl(0 {vdd} {0*t+split_delay} {vdd} {0*t+split_delay+edge} {vdd-swing} {1*t-edge} {vdd-swing} {1*t} {vdd}
+ {3*t+split_delay} {vdd} {3*t+split_delay+edge} {vdd-swing} {4*t-edge} {vdd-swing} {4*t} {vdd})
vbl1 bl1_source 0 pwl(0 {vdd} {0*t+split_delay} {vdd} {0*t+split_delay+edge} {vdd-swing} {1*t-edge} {vdd-swing} {1*t} {vdd}
+ {3*t+split_delay} {vdd} {3*t+split_delay+edge} {vdd-swing} {4*t-edge} {vdd-swing} {4*t} {vdd})
vblb1 blb1_source 0 pwl(0 {vdd} {1*t+split_delay} {vdd} {1*t+split_delay+edge} {vdd-swing} {2*t-edge} {vdd-swing} {2*t} {vdd}
+ {2*t+split_delay} {vdd} {2*t+split_delay+edge} {vdd-swing} {3*t-edge} {vdd-swing} {3*t} {vdd})
rbl0 bl0_source bl0 5k
rblb0 blb0_source blb0 5k
rbl1 bl1_source bl1 5k
rblb1 blb1_source blb1 5k

* columns: cells and wire of each line of the extracted column beside its precharge (scripts/bitline_load.py)
cbl0 bl0 0 10.3f    $ 10.27 fF at tt
cblb0 blb0 0 10.3f  $ same as cbl0
cbl1 bl1 0 10.3f    $ same as cbl0
cblb1 blb1 0 10.3f  $ same as cbl0
xprecharge0 bl0 blb0 pre_n vdd precharge
xprecharge1 bl1 blb1 pre_n vdd precharge

* mux and the sense amplifier with the write driver on the sense bitlines
xdut bl0 blb0 bl1 blb1 sel0 sel0_n sel1 sel1_n sbl sblb vdd 0 colmux
csense sbl 0 55.8f    $ extracted sense amplifier and write driver in the read phase, 55.79 fF at tt, 55.4 to 56.1 fF over the corners (scripts/bitline_load.py)
csenseb sblb 0 55.8f  $ same as csense

.control
save v(bl0) v(blb0) v(bl1) v(blb1) v(sbl) v(sblb)
tran 10p 12n
let swing = @vswing[dc]
let sense_split = v(sbl) - v(sblb)
let pair0_split = v(bl0) - v(blb0)
let pair1_split = v(bl1) - v(blb1)
let errors = 0
let measured = 0
let smallest = 1
let count = 0

* judge each case at its decision time
* An error is a wrong sign or a sense split under half the swing (30 mV at 60 mV, six times the
* 5 mV offset sigma); a missing measure is an error too.
while count < 4
  let decision = count * 3e-9 + 2.5e-9
  let sense_v = 1e3
  let cell_v = 1e3
  meas tran sense_v find sense_split at=$&decision
  if count < 2
    meas tran cell_v find pair0_split at=$&decision
  else
    meas tran cell_v find pair1_split at=$&decision
  end
  let expected = 1 - 2 * (count - 2 * floor(count / 2))
  let signed_sense = sense_v * expected
  if sense_v > 1e2 | cell_v > 1e2
    echo "case $&count: error: a measure failed"
    let errors = errors + 1
  else
    let measured = measured + 1
    if signed_sense < swing / 2
      let errors = errors + 1
      echo "case $&count: error: sense split $&sense_v V against a cell-side split of $&cell_v V"
    else
      echo "case $&count: sense split $&sense_v V, cell-side split $&cell_v V"
    end
    if signed_sense < smallest
      let smallest = signed_sense
    end
  end
  let count = count + 1
end
if measured = 4
  let smallest_split_mv = smallest * 1e3
  echo "smallest_split_mv = $&smallest_split_mv"
end
echo "errors = $&errors"
.endc
.end
