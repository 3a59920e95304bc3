Residual offset of the sense path by binary search
.include spice/sense_amp.spice
.param t=2.5n first=0.25n step=0
* start state of the read under test
* prior_read or prior_write puts a read or a write in the slot before it, and idle gives the
* idle cycles after that slot. With neither, the read starts from reset, whose control levels are
* those of idle. The defaults are the worst of the states in doc/notes/idle-and-reset.md, a read
* and then one idle cycle.
.param prior_read=1 prior_write=0 prior_data=0 prior_step=0.9 idle=1
.param read_before={prior_read} write_before={prior_write*(1-prior_read)}
.param prior_op={max(read_before, write_before)}
.param start={first + 4*t + idle*t}
* a read right before keeps AZ open into the read under test
.param burst={read_before*(1-min(idle,1))}
vstart start_time 0 {start}
vprior_read prior_read_flag 0 {prior_read}
vprior_write prior_write_flag 0 {prior_write}
vidle idle_cycles 0 {idle}

* supplies
vdd vdd 0 {vdd}

* controls as the sequencer gives them, each through a kit buf_4 as its outputs are
* The preamplifier is always on, and in idle and reset AZ is closed. EQ is low only in a read's
* amplify phase, and shorts the outputs while AZ is open.
vpa_en_source pa_en_source 0 {vdd}
visolate_source isolate_source 0 pwl(0 {vdd} {first+0.5*t} {vdd} {first+0.5*t+50p} {vdd*(1-read_before)}
+ {start+0.5*t} {vdd*(1-read_before)} {start+0.5*t+50p} 0)
vpre_n_source pre_n_source 0 pwl(0 0 {first+t} 0 {first+t+50p} {vdd*prior_op}
+ {first+4*t} {vdd*prior_op} {first+4*t+50p} 0 {start+t} 0 {start+t+50p} {vdd})
vaz_source az_source 0 pwl(0 {vdd} {first+1.5*t} {vdd} {first+1.5*t+50p} {vdd*(1-read_before)}
+ {first+4.5*t} {vdd*(1-read_before)} {first+4.5*t+50p} {vdd*(1-burst)} {start+1.5*t} {vdd*(1-burst)} {start+1.5*t+50p} 0)
vsae_source sae_source 0 pwl(0 0 {first+3*t} 0 {first+3*t+50p} {vdd*read_before}
+ {first+4.5*t} {vdd*read_before} {first+4.5*t+50p} 0 {start+3*t} 0 {start+3*t+50p} {vdd})
veq_source eq_source 0 pwl(0 {vdd} {first+2*t} {vdd} {first+2*t+50p} {vdd*(1-read_before)}
+ {first+4*t} {vdd*(1-read_before)} {first+4*t+50p} {vdd} {start+2*t} {vdd} {start+2*t+50p} 0)
vwe_source we_source 0 pwl(0 0 {first+t} 0 {first+t+50p} {vdd*write_before}
+ {first+3.5*t} {vdd*write_before} {first+3.5*t+50p} 0)
vwdata_source wdata_source 0 {vdd*prior_data}
xpa_en pa_en_source 0 0 vdd vdd pa_en sky130_fd_sc_hd__buf_4
xisolate isolate_source 0 0 vdd vdd isolate sky130_fd_sc_hd__buf_4
xpre_n pre_n_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xaz az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_4
xsae sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
xeq eq_source 0 0 vdd vdd eq sky130_fd_sc_hd__buf_4
xwe we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_4
xwdata wdata_source 0 0 vdd vdd wdata sky130_fd_sc_hd__buf_4

* column 0 selected
vlow low 0 0
vhigh high 0 {vdd}
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n high 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1

* bitline signal: a charge step at the wordline time, opposite on each side
* The read before the one under test gets a step of prior_step, about 60 mV of bitline signal.
* Its step returns to zero while PRE_N clamps the lines.
vinjp injp 0 pwl(0 0 {first+2*t} 0 {first+2*t+100p} {read_before*prior_step/2}
+ {first+4.2*t} {read_before*prior_step/2} {first+4.2*t+100p} 0 {start+2*t} 0 {start+2*t+100p} {step/2})
vinjn injn 0 pwl(0 0 {first+2*t} 0 {first+2*t+100p} {-read_before*prior_step/2}
+ {first+4.2*t} {-read_before*prior_step/2} {first+4.2*t+100p} 0 {start+2*t} 0 {start+2*t+100p} {-step/2})

* bitlines with the junctions and wire of 16 cells, and the unselected pair
* The injection source is an AC ground, so the injection capacitor is part of the line's load.
* Keep cinjp plus cbitline at what scripts/bitline_load.py measures on the column without its
* precharge on the extracted column (10.27 fF at tt, 9.98 to 10.78 fF over the corners).
cinjp injp bl 5f
cinjn injn blb 5f
cbitline bl 0 5.3f
cbitlineb blb 0 5.3f
xprecharge bl blb pre_n vdd precharge
xprecharge_dummy bl1 blb1 pre_n vdd precharge
cdummy bl1 0 10.3f    $ whole load of one line, cells and wire
cdummyb blb1 0 10.3f  $ same as cdummy
xcolmux bl blb bl1 blb1 sel0 sel0_n low high sbl sblb vdd 0 colmux
xwdriver sbl sblb we wdata vdd 0 wdriver
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* start the output latch low; each step must be able to set it
.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(bl) v(blb) v(dout) v(xsense.inp) v(xsense.inn)
let half = @vdd[dc] / 2
let start = @vstart[dc]
let period = 2.5n
let time_az = start + 1.5 * period
let time_sae = start + 3 * period
let time_decision = start + 4.36 * period
let time_end = start + 4.4 * period
let low_bound = -0.5
let high_bound = 0.5
* Probe 0.125 V of source (about 8 mV) on the side that the first step found, before bisecting.
* Most samples lie inside it, and their bracket then closes to the same 3.9 mV of source in
* seven steps instead of eight.
let inner_bound = 0.125
let resolution = 0.5 / 128
let steps = 10
let signal_low = 0
let signal_high = 0
let found_low = 0
let found_high = 0
let count = 0
let state_read = @vprior_read[dc]
let state_write = @vprior_write[dc]
let state_idle = @vidle[dc]
echo "start state: read $&state_read, write $&state_write, idle $&state_idle cycles"
echo "read under test starts at $&start s"

* Cap the time step at 40 ps, which moved no offset by more than 0.12 mV from a 10 ps cap on
* 40 samples and halves the run time.
while (count < steps) & (high_bound - low_bound > resolution * 1.001)
  let middle = (low_bound + high_bound) / 2
  if count = 1
    let middle = inner_bound
    if high_bound = 0
      let middle = -inner_bound
    end
  end
  alterparam step = $&middle
  reset
  tran 10p $&time_end 0 40p
  let bitline_difference = v(bl) - v(blb)
  meas tran bitline_az find bitline_difference at=$&time_az
  meas tran bitline_sae find bitline_difference at=$&time_sae
  let decision = -1
  meas tran decision find v(dout) at=$&time_decision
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
