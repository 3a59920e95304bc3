Sense amplifier decision and delay at the bitline split
.include spice/sense_amp.spice
.include spice/precharge.spice
.param t=2.5n start=1.25n step_one=0.4 step_zero=0 polarity=1
vswing swing 0 {swing}

* supplies
vdd vdd 0 {vdd}

* read sequence after a write's control state, through kit inverters (sources give the inverse)
vpa_en_b pa_en_b 0 0
visolate_b isolate_b 0 pwl(0 0 {start+0.5*t} 0 {start+0.5*t+50p} {vdd})
vpre_n_b pre_n_b 0 pwl(0 {vdd} {start+t} {vdd} {start+t+50p} 0 {start+4*t} 0 {start+4*t+50p} {vdd})
vaz_b az_b 0 pwl(0 0 {start+1.5*t} 0 {start+1.5*t+50p} {vdd})
vsae_b sae_b 0 pwl(0 {vdd} {start+3*t} {vdd} {start+3*t+50p} 0 {start+4.5*t} 0 {start+4.5*t+50p} {vdd})
veq_b eq_b 0 pwl(0 0 {start+2*t} 0 {start+2*t+50p} {vdd} {start+4*t} {vdd} {start+4*t+50p} 0)
xpa_en pa_en_b 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xisolate isolate_b 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xpre_n pre_n_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xaz az_b 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xsae sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq eq_b 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1

* bitline split: a charge step at the wordline time pulls one sense bitline down
* The injection capacitor is part of the line's measured load, and its source holds it to ground.
vinjectp injectp 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {-step_zero})
vinjectn injectn 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {-step_one})
cinjectp injectp sbl 5f
cinjectn injectn sblb 5f

* sense bitlines, precharged, with the column and mux seen through the mux
* Keep cbitline plus cinjectp at what scripts/bitline_load.py measures from SBL without the precharge.
xprecharge sbl sblb pre_n vdd precharge
cbitline sbl 0 17.2f    $ 22.20 fF at tt on the extracted column and mux, less the 5 fF injection capacitor
cbitlineb sblb 0 17.2f  $ same as cbitline

* sense amplifier, with a flop as the output load
vhigh high 0 {vdd}
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* start the output latch opposite to the expected decision, so that every read must move DOUT
.ic v(dout)={vdd*(1-polarity)} v(dout_n)={vdd*polarity}

.control
save v(sbl) v(sblb) v(sae) v(dout)
let target = @vswing[dc]
let half = @vdd[dc] / 2
let step_start = 6.25n
let settle_end = 12.9n

* search each polarity's charge step until the split at SAE is the target
* The split is the change of the differential from the step to SAE, so that what the
* precharge release leaves on the lines is not counted.
let delay_one = -1
let delay_zero = -1
let errors = 0
let polarity_now = 1
while polarity_now >= 0
  let step_now = 0.4
  let split = 0
  let attempt = 0
  let converged = 0
  while (attempt < 6) & (converged = 0)
    alterparam polarity = $&polarity_now
    if polarity_now = 1
      alterparam step_one = $&step_now
      alterparam step_zero = 0
    else
      alterparam step_one = 0
      alterparam step_zero = $&step_now
    end
    reset
    tran 10p 13n
    let difference = v(sbl) - v(sblb)
    let sae_time = -1
    meas tran sae_time when v(sae)=$&half rise=1
    if sae_time < 0
      echo "error: SAE did not rise"
      let errors = errors + 100
      break
    end
    meas tran difference_sae find difference at=$&sae_time
    meas tran difference_step find difference at=$&step_start
    let split = abs(difference_sae - difference_step)
    echo "polarity $&polarity_now, attempt $&attempt: step $&step_now V, split $&split V"
    if abs(split - target) < 1e-3
      let converged = 1
    else
      let step_now = step_now * target / split
    end
    let attempt = attempt + 1
  end
  if abs(split - target) >= 2e-3
    echo "error: the charge step did not reach the split for polarity $&polarity_now"
    let errors = errors + 100
  end
  let split_mv = split * 1e3
  echo "split_mv = $&split_mv"

  * check the decision, then time it
  let dout_end = -1
  meas tran dout_end find v(dout) at=$&settle_end
  if polarity_now = 1
    if dout_end < half
      echo "error: SBL above SBLB did not set DOUT"
      let errors = errors + 1
    else
      meas tran delay_one trig v(sae) val=$&half rise=1 targ v(dout) val=$&half rise=1
    end
  else
    if dout_end > half
      echo "error: SBLB above SBL did not clear DOUT"
      let errors = errors + 1
    else
      meas tran delay_zero trig v(sae) val=$&half rise=1 targ v(dout) val=$&half fall=1
    end
  end
  let polarity_now = polarity_now - 1
end

* print the worse polarity only when both decisions are right
* A failed measure keeps the -1 set above, and an output edge before SAE gives a negative delay.
if delay_one <= 0 | delay_zero <= 0
  echo "error: a delay was not measured or is not after SAE"
  let errors = errors + 100
end
if errors > 0
  echo "error: a decision was wrong or missing, so there is no delay"
else
  let delay_ns = delay_one * 1e9
  if delay_zero > delay_one
    let delay_ns = delay_zero * 1e9
  end
  let delay_one_ns = delay_one * 1e9
  let delay_zero_ns = delay_zero * 1e9
  echo "delay_one_ns = $&delay_one_ns"
  echo "delay_zero_ns = $&delay_zero_ns"
  echo "delay_ns = $&delay_ns"
end
.endc
.end
