StrongARM latch input offset by binary search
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
vhold_b hold_b 0 {vdd}
xpa_en pa_en_b 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xisolate isolate_b 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xpre_n pre_n_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xaz az_b 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xsae sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq hold_b 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1
xhold hold_b 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

* common-mode replica: a preamplifier through the same read, its latch held in reset
* Only the mean of its outputs is used, so its own offset does not reach the latch under test.
xprecharge sbl sblb pre_n vdd precharge
cbitline sbl 0 22.2f    $ column and mux seen from SBL, as in the stability bench
cbitlineb sblb 0 22.2f  $ same as cbitline
xreplica sbl sblb capp capn inp inn outp outn outn outp isolate az pa_en eq vdd 0 preamp
xcapp capp inp 0 vppcap
xcapn capn inn 0 vppcap
xreplica_latch outp outn hold replica_p replica_n vdd 0 strongarm

* differential input around the replica's common mode, through the preamplifier's common-mode
* output resistance, 1 / (gm_d + gm_h) of its loads at tt, and about its output node capacitance
bsourcep sourcep 0 v = {(v(outp) + v(outn)) / 2 + step / 2}
bsourcen sourcen 0 v = {(v(outp) + v(outn)) / 2 - step / 2}
rsourcep sourcep latch_inp 20k
rsourcen sourcen latch_inn 20k
cnodep latch_inp 0 10f
cnoden latch_inn 0 10f

* latch under test and its set-reset latch, loaded as in the sense amplifier
xlatch latch_inp latch_inn sae latchp latchn vdd 0 strongarm
xsr latchn latchp dout dout_n vdd 0 srlatch
xload vdd dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* start the output latch low; each step must be able to set it
.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(dout) v(latch_inp) v(latch_inn)
let half = @vdd[dc] / 2
let low_bound = -0.2
let high_bound = 0.2
let steps = 12
let input_low = 0
let input_high = 0
let found_low = 0
let found_high = 0
let count = 0
while count < steps
  let middle = (low_bound + high_bound) / 2
  alterparam step = $&middle
  reset
  tran 10p 13.5n
  let input_difference = v(latch_inp) - v(latch_inn)
  let input_common = (v(latch_inp) + v(latch_inn)) / 2
  meas tran input_sae find input_difference at=8.74n
  meas tran common_sae find input_common at=8.74n
  let decision = -1
  meas tran decision find v(dout) at=13.4n
  if decision < -0.5
    echo "error: no decision"
    break
  end
  if decision > half
    let high_bound = middle
    let input_high = input_sae
    let found_high = 1
  else
    let low_bound = middle
    let input_low = input_sae
    let found_low = 1
  end
  echo "step $&count: source $&middle V, latch input $&input_sae V, dout $&decision"
  let count = count + 1
end
if found_low & found_high
  let latch_offset_mv = (input_low + input_high) / 2 * 1e3
  echo "latch_common_v = $&common_sae"
  echo "latch_offset_mv = $&latch_offset_mv"
else
  echo "error: the decision never changed, so the offset is outside the search range"
end
.endc
.end
