Residual offset of the sense path by binary search
.include spice/sense_amp.spice
.param t=2.5n start=1.25n step=0

* supplies
vdd vdd 0 {vdd}

* read sequence after a write's control state, through kit inverters (sources give the inverse)
vpa_en_b pa_en_b 0 0
visolate_b isolate_b 0 pwl(0 0 {start+0.5*t} 0 {start+0.5*t+50p} {vdd})
vpre_n_b pre_n_b 0 pwl(0 {vdd} {start+t} {vdd} {start+t+50p} 0)
vaz_b az_b 0 pwl(0 0 {start+1.5*t} 0 {start+1.5*t+50p} {vdd})
vsae_b sae_b 0 pwl(0 {vdd} {start+3*t} {vdd} {start+3*t+50p} 0)
vlow low 0 0
vhigh high 0 {vdd}
xpa_en pa_en_b 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xisolate isolate_b 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xpre_n pre_n_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xaz az_b 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xsae sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n high 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1

* bitline signal: a charge step at the wordline time, opposite on each side
vinjp injp 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {step/2})
vinjn injn 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {-step/2})

* bitlines with the junctions and wire of 16 cells, and the unselected pair
* The injection source is an AC ground, so the injection capacitor is part of the line's load.
* Keep cinjp plus cbitline at what scripts/bitline_load.py measures on the column without its
* precharge (12.85 fF at tt, 12.5 to 13.2 fF over the corners).
cinjp injp bl 5f
cinjn injn blb 5f
cbitline bl 0 7.9f
cbitlineb blb 0 7.9f
xprecharge bl blb pre_n vdd precharge
xprecharge_dummy bl1 blb1 pre_n vdd precharge
cdummy bl1 0 12.9f    $ whole load of one line, cells and wire
cdummyb blb1 0 12.9f  $ same as cdummy
xcolmux bl blb bl1 blb1 sel0 sel0_n low high sbl sblb vdd 0 colmux
xsense sbl sblb isolate az pa_en sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* start the output latch low; each step must be able to set it
.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(bl) v(blb) v(dout) v(xsense.inp) v(xsense.inn)
let half = @vdd[dc] / 2
let low_bound = -0.5
let high_bound = 0.5
let steps = 10
let signal_low = 0
let signal_high = 0
let found_low = 0
let found_high = 0
let count = 0
while count < steps
  let middle = (low_bound + high_bound) / 2
  alterparam step = $&middle
  reset
  tran 10p 13.5n
  let bitline_difference = v(bl) - v(blb)
  meas tran bitline_az find bitline_difference at=5.0n
  meas tran bitline_sae find bitline_difference at=8.75n
  let decision = -1
  meas tran decision find v(dout) at=13.4n
  if decision < -0.5
    echo "error: no decision"
    break
  end
  let signal = bitline_sae - bitline_az
  if decision > half
    let high_bound = middle
    let signal_high = signal
    let found_high = 1
  else
    let low_bound = middle
    let signal_low = signal
    let found_low = 1
  end
  echo "step $&count: source $&middle V, bitline signal $&signal V, dout $&decision"
  let count = count + 1
end
if found_low & found_high
  let offset_mv = (signal_low + signal_high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "error: the decision never changed, so the offset is outside the search range"
end
.endc
.end
