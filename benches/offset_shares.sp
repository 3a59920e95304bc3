Offset shares of the sense path's devices
.include spice/sense_amp.spice
.param t=2.5n start=1.25n step=0

* supplies
vdd vdd 0 {vdd}

* read sequence after a write's control state, through kit inverters (sources give the inverse)
vpa_en_b pa_en_b 0 0
visolate_b isolate_b 0 pwl(0 0 {start+0.5*t} 0 {start+0.5*t+50p} {vdd})
vpre_n_b pre_n_b 0 pwl(0 {vdd} {start+t} {vdd} {start+t+50p} 0)
vaz_b az_b 0 pwl(0 0 {start+1.5*t} 0 {start+1.5*t+50p} {vdd})
vsae_b sae_b 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
xpa_en pa_en_b 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xisolate isolate_b 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xpre_n pre_n_b 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xaz az_b 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xsae sae_b 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq high 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n high 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1

* bitline signal for alpha: a charge step at the wordline time, opposite on each side
vinjp injp 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {step/2})
vinjn injn 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {-step/2})

* bitlines as in the offset bench
cinjp injp bl 5f
cinjn injn blb 5f
cbitline bl 0 5.3f
cbitlineb blb 0 5.3f
xprecharge bl blb pre_n vdd precharge
xprecharge_dummy bl1 blb1 pre_n vdd precharge
cdummy bl1 0 10.3f
cdummyb blb1 0 10.3f
xcolmux bl blb bl1 blb1 sel0 sel0_n low high sbl sblb vdd 0 colmux
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* kit threshold mismatch coefficients (V um), read by the control section
vmismatch_n mismatch_n 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8 * mismatch_factor}
vmismatch_p mismatch_p 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8 * mismatch_factor}
vmismatch_nlvt mismatch_nlvt 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt * mismatch_factor}
vmismatch_plvt mismatch_plvt 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt * mismatch_factor}

.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(bl) v(blb) v(xsense.inp) v(xsense.inn) v(xsense.outp) v(xsense.outn) v(mismatch_n) v(mismatch_p) v(mismatch_nlvt) v(mismatch_plvt)

* Keep every figure in a vector made before the first analysis, so that it outlives each plot.
* Take every figure just before SAE would rise; SAE is held low, so the latch stays in reset.
set sample_time = 8.74n
let coefficient_n = 0
let coefficient_p = 0
let coefficient_nlvt = 0
let coefficient_plvt = 0
let coefficient = 0
let alpha_sae = 0
let gain_sae = 0
let gate_nominal = 0
let output_nominal = 0
let gate_upper = 0
let output_upper = 0
let area_um2 = 0
let sigma_vth = 0
let threshold = 0
let shifted = 0
let gate_share = 0
let output_share = 0
let sigma_vth_mv = 0
let injection_squares = 0
let pair_squares = 0
let load_squares = 0
let other_squares = 0
let index = 1
let device_count = 19
op
let coefficient_n = v(mismatch_n)
let coefficient_p = v(mismatch_p)
let coefficient_nlvt = v(mismatch_nlvt)
let coefficient_plvt = v(mismatch_plvt)

* nominal read without signal
tran 10p 9n
let gate_difference = v(xsense.inp) - v(xsense.inn)
let output_difference = v(xsense.outp) - v(xsense.outn)
meas tran gate_at_sae find gate_difference at=$sample_time
meas tran output_at_sae find output_difference at=$sample_time
let gate_nominal = gate_at_sae
let output_nominal = output_at_sae

* Every device that carries signal or switches while the bitlines float, with its kit model and
* its group (injection, pair, load or other)
set devices = ( xazpn xazpp xaznn xaznp xdumpn xdumpp xdumnn xdumnp xinp xinn xloadp xloadn xhelpp xhelpn xtail xisop xison xkeepp xkeepn )
set models = ( nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 )
set kinds = ( nlvt plvt nlvt plvt nlvt plvt nlvt plvt nlvt nlvt plvt plvt plvt plvt n p p p p )
set groups = ( 1 1 1 1 1 1 1 1 2 2 3 3 3 3 4 4 4 4 4 )

* Step the threshold of each device by its own mismatch sigma, both ways. Half the change of the
* gate and output differences at SAE is that device's share.
while index <= device_count
  set device = "xsense.xpreamp.$devices[$&index].msky130_fd_pr__$models[$&index]"
  set kind = $kinds[$&index]
  set group = $groups[$&index]
  let coefficient = coefficient_{$kind}
  let area_um2 = @m.{$device}[w] * @m.{$device}[l] * 1e12
  let sigma_vth = coefficient / sqrt(area_um2)
  let threshold = @m.{$device}[delvto]

  let shifted = threshold + sigma_vth
  alter @m.{$device}[delvto] = shifted
  tran 10p 9n
  let gate_difference = v(xsense.inp) - v(xsense.inn)
  let output_difference = v(xsense.outp) - v(xsense.outn)
  meas tran gate_up find gate_difference at=$sample_time
  meas tran output_up find output_difference at=$sample_time
  let gate_upper = gate_up
  let output_upper = output_up

  let shifted = threshold - sigma_vth
  alter @m.{$device}[delvto] = shifted
  tran 10p 9n
  let gate_difference = v(xsense.inp) - v(xsense.inn)
  let output_difference = v(xsense.outp) - v(xsense.outn)
  meas tran gate_down find gate_difference at=$sample_time
  meas tran output_down find output_difference at=$sample_time
  alter @m.{$device}[delvto] = threshold

  let gate_share = (gate_upper - gate_down) / 2 * 1e3
  let output_share = (output_upper - output_down) / 2 * 1e3
  let sigma_vth_mv = sigma_vth * 1e3
  echo "device $devices[$&index]: sigma_vth $&sigma_vth_mv mV, gate $&gate_share mV, output $&output_share mV"
  if $group = 1
    let injection_squares = injection_squares + gate_share^2
  end
  if $group = 2
    let pair_squares = pair_squares + output_share^2
  end
  if $group = 3
    let load_squares = load_squares + output_share^2
  end
  if $group = 4
    let other_squares = other_squares + output_share^2
  end
  let index = index + 1
end

* alpha and the gain from gate to output at SAE, from a 40 mV step of the source
alterparam step = 0.04
reset
tran 10p 9n
let bitline_difference = v(bl) - v(blb)
let gate_difference = v(xsense.inp) - v(xsense.inn)
let output_difference = v(xsense.outp) - v(xsense.outn)
meas tran bitline_before find bitline_difference at=4.9n
meas tran bitline_after find bitline_difference at=$sample_time
meas tran gate_after find gate_difference at=$sample_time
meas tran output_after find output_difference at=$sample_time
let alpha_sae = (gate_after - gate_nominal) / (bitline_after - bitline_before)
let gain_sae = (output_after - output_nominal) / (gate_after - gate_nominal)
echo "alpha_sae = $&alpha_sae"
echo "gain_sae = $&gain_sae"

* refer the gate shares over alpha and the output shares over alpha and the gain
let sigma_inj_gate_mv = sqrt(injection_squares)
let sigma_inj_mv = sigma_inj_gate_mv / alpha_sae
let to_bitline = alpha_sae * gain_sae
let sigma_pair_mv = sqrt(pair_squares) / to_bitline
let sigma_loads_mv = sqrt(load_squares) / to_bitline
let sigma_other_mv = sqrt(other_squares) / to_bitline
let sigma_preamp_mv = sqrt(pair_squares + load_squares + other_squares) / to_bitline
echo "sigma_inj_gate_mv = $&sigma_inj_gate_mv"
echo "sigma_inj_mv = $&sigma_inj_mv"
echo "sigma_pair_mv = $&sigma_pair_mv"
echo "sigma_loads_mv = $&sigma_loads_mv"
echo "sigma_other_mv = $&sigma_other_mv"
echo "sigma_preamp_mv = $&sigma_preamp_mv"
echo "note: each share is referred to the bitline from threshold steps of one kit sigma on the schematic; the latch has its own bench"
.endc
.end
