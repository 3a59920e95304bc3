Auto-zero settling of a read that follows a write
.include spice/sense_amp.spice
.param t=2.5n start=1.25n step=0 hold=0

* supplies
vdd vdd 0 {vdd}

* read sequence after a write's control state, through kit inverters (sources give the inverse)
vpa_en_b pa_en_b 0 0
visolate_b isolate_b 0 pwl(0 0 {start+0.5*t} 0 {start+0.5*t+50p} {vdd})
vpre_n_b pre_n_b 0 pwl(0 {vdd} {start+t} {vdd} {start+t+50p} 0)
vaz_b az_b 0 pwl(0 0 {start+1.5*t+hold} 0 {start+1.5*t+hold+50p} {vdd})
vsae_b sae_b 0 pwl(0 {vdd} {start+3*t} {vdd} {start+3*t+50p} 0)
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

* bitline signal: a charge step at the wordline time, opposite on each side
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

* start the output latch low
.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(xsense.inp) v(xsense.inn) @m.xsense.xpreamp.xazpn.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xsense.xpreamp.xazpp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gate_common_open = 0
let gate_difference_open = 0

* read as the sequencer runs it; AZ opens at 5.0 ns
tran 10p 5n
let gate_common = (v(xsense.inp) + v(xsense.inn)) / 2
let gate_difference = v(xsense.inp) - v(xsense.inn)
let switch_conductance = @m.xsense.xpreamp.xazpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsense.xpreamp.xazpp.msky130_fd_pr__pfet_01v8_lvt[gds]
meas tran common_open find gate_common at=4.95n
meas tran difference_open find gate_difference at=4.95n
meas tran conductance_open find switch_conductance at=4.95n
let gate_common_open = common_open
let gate_difference_open = difference_open
let switch_resistance_kohm = 1e-3 / conductance_open
echo "v_az_open_v = $&common_open"
echo "switch_resistance_kohm = $&switch_resistance_kohm"

* the same read with AZ held for 40 ns more gives the settled gates
alterparam hold = 40n
reset
tran 10p 45n
let gate_common = (v(xsense.inp) + v(xsense.inn)) / 2
let gate_difference = v(xsense.inp) - v(xsense.inn)
meas tran common_settled find gate_common at=44.95n
meas tran difference_settled find gate_difference at=44.95n
let gate_common_left_mv = (gate_common_open - common_settled) * 1e3
let gate_difference_left_mv = (gate_difference_open - difference_settled) * 1e3
echo "v_az_settled_v = $&common_settled"
echo "gate_common_left_mv = $&gate_common_left_mv"
echo "gate_difference_left_mv = $&gate_difference_left_mv"
.endc
.end
