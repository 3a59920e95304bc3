Preamplifier auto-zero loop stability
.include spice/sense_amp.spice

* supplies
vdd vdd 0 {vdd}
vpreamp vdd_preamp 0 {vdd}

* controls held in the auto-zero phase, through kit inverters
vcontrol_low low 0 0
vcontrol_high high 0 {vdd}
xisolate high 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xaz low 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xpa_en low 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xsae high 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq high 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1
xpre_n high 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1

* sense bitlines, precharged, with the selected column's load
xprecharge sbl sblb pre_n vdd precharge
cbitline sbl 0 22.2f    $ extracted column and mux seen from SBL without the precharge, 22.20 fF at tt (scripts/bitline_load.py)
cbitlineb sblb 0 22.2f  $ same as cbitline

* preamplifier with both feedback paths broken: xp/xn feed the switches, yp/yn are the outputs
xpreamp sbl sblb capp capn inp inn yn yp xp xn isolate az pa_en eq vdd_preamp 0 preamp

* storage capacitors from the estimate view
* scripts/stability_bench.py replaces both with the extracted sense_amp's capacitors, wiring included.
xcapp capp inp 0 vppcap_estimate
xcapn capn inn 0 vppcap_estimate
xlatch yn yp sae latchp latchn vdd 0 strongarm
xhold latchn latchp dout dout_n vdd 0 srlatch

* injection, differential
vinjp xp yp dc 0 ac 1
vinjn xn yn dc 0 ac 1 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0

.control
op
let v_az = (v(inp) + v(inn)) / 2
let branch_current = -i(vpreamp) / 2 * 1e6
let tail_vds = v(xpreamp.tail) * 1e3
let gate_difference = v(inp) - v(inn)
set gate_difference_v = "$&gate_difference"
echo "v_az_v = $&v_az"
echo "branch_current_ua = $&branch_current"
echo "tail_vds_mv = $&tail_vds"

* inject voltage, then current
ac dec 40 1k 100g
set voltage_plot = $curplot
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 40 1k 100g
set current_plot = $curplot
.endc
.include benches/measure/loop_gain.ctl

* The gates are capacitive, so the loop gain at DC is the preamplifier's gain A
* The loop holds the gates apart by A / (1 + A) of the preamplifier's own offset.
.control
echo "preamp_gain = $&loop_gain_dc"
let preamp_offset_mv = $gate_difference_v * (1 + loop_gain_dc) / loop_gain_dc * 1e3
echo "preamp_offset_mv = $&preamp_offset_mv"
.endc
.end
