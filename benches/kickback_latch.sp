Latch kickback with SAE pulsed and SAE held low
.include spice/sense_amp.spice
.param t=2.5n start=1.25n step=0.9 sae_level=1

* supplies
vdd vdd 0 {vdd}

* read sequence after a write's control state, through kit inverters (sources give the inverse)
vpa_en_b pa_en_b 0 0
visolate_b isolate_b 0 pwl(0 0 {start+0.5*t} 0 {start+0.5*t+50p} {vdd})
vpre_n_b pre_n_b 0 pwl(0 {vdd} {start+t} {vdd} {start+t+50p} 0)
vaz_b az_b 0 pwl(0 0 {start+1.5*t} 0 {start+1.5*t+50p} {vdd})
vsae_b sae_b 0 pwl(0 {vdd} {start+3*t} {vdd} {start+3*t+50p} {vdd*(1-sae_level)})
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

* bitline signal: a charge step at the wordline time, about 60 mV between the lines
vinjp injp 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {step/2})
vinjn injn 0 pwl(0 0 {start+2*t} 0 {start+2*t+100p} {-step/2})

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
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* start the output latch low; each step must be able to set it
.control
save v(bl) v(blb) v(dout)
option interp
let sae_time = 8.75e-9
let window_end = 11.25e-9

* Keep the first run's figures in vectors made before any analysis, so that they outlive its plot.
let split_mv = 0
let peak_with_mv = 0

* read with SAE pulsed, then with SAE held low
tran 10p 11.5n
let bitline_with = v(bl)
let bitlineb_with = v(blb)
let bitline_difference = v(bl) - v(blb)
meas tran split_with find bitline_difference at=$&sae_time
meas tran bl_start find v(bl) at=$&sae_time
meas tran blb_start find v(blb) at=$&sae_time
let excursion = abs(v(bl) - bl_start)
meas tran peak_bl_with max excursion from=$&sae_time to=$&window_end
let excursion = abs(v(blb) - blb_start)
meas tran peak_blb_with max excursion from=$&sae_time to=$&window_end
let split_mv = split_with * 1e3
let peak_with_mv = peak_bl_with * 1e3
if peak_blb_with > peak_bl_with
  let peak_with_mv = peak_blb_with * 1e3
end
set with_plot = $curplot
alterparam sae_level = 0
reset
tran 10p 11.5n
meas tran bl_start_low find v(bl) at=$&sae_time
meas tran blb_start_low find v(blb) at=$&sae_time
let excursion = abs(v(bl) - bl_start_low)
meas tran peak_bl_low max excursion from=$&sae_time to=$&window_end
let excursion = abs(v(blb) - blb_start_low)
meas tran peak_blb_low max excursion from=$&sae_time to=$&window_end

* the latch's own kick: the difference of the two runs on the same time points
let kick_bl = abs(v(bl) - {$with_plot}.bitline_with)
let kick_blb = abs(v(blb) - {$with_plot}.bitlineb_with)
meas tran latch_bl max kick_bl from=$&sae_time to=$&window_end
meas tran latch_blb max kick_blb from=$&sae_time to=$&window_end
let peak_low_mv = peak_bl_low * 1e3
if peak_blb_low > peak_bl_low
  let peak_low_mv = peak_blb_low * 1e3
end
let latch_kick_mv = latch_bl * 1e3
if latch_blb > latch_bl
  let latch_kick_mv = latch_blb * 1e3
end
echo "split_mv = $&split_mv"
echo "peak_with_sae_mv = $&peak_with_mv"
echo "peak_sae_low_mv = $&peak_low_mv"
echo "latch_kick_mv = $&latch_kick_mv"
.endc
.end
