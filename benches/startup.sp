Preamplifier start-up through its auto-zero loop
.include spice/sense_amp.spice

* supplies
vdd vdd 0 {vdd}

* controls held in the auto-zero phase with the bitlines precharged, through kit inverters
vcontrol_low low 0 0
vcontrol_high high 0 {vdd}
xisolate high 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xaz low 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xpa_en low 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xsae high 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq high 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1
xpre_n high 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1

* two sense amplifiers on their own sense bitlines, one started from each rail
xprecharge_low sbl_low sblb_low pre_n vdd precharge
cbitline_low sbl_low 0 22.2f    $ column and mux seen from SBL, as in the stability bench
cbitlineb_low sblb_low 0 22.2f  $ same as cbitline_low
xsense_low sbl_low sblb_low isolate az pa_en eq sae dout_low dout_n_low vdd 0 sense_amp
xprecharge_high sbl_high sblb_high pre_n vdd precharge
cbitline_high sbl_high 0 22.2f    $ same as cbitline_low
cbitlineb_high sblb_high 0 22.2f  $ same as cbitline_low
xsense_high sbl_high sblb_high isolate az pa_en eq sae dout_high dout_n_high vdd 0 sense_amp

* gates at 0 V in one, at VDD in the other; the output latches start low
.ic v(xsense_low.inp)=0 v(xsense_low.inn)=0 v(xsense_high.inp)={vdd} v(xsense_high.inn)={vdd}
.ic v(dout_low)=0 v(dout_n_low)={vdd} v(dout_high)=0 v(dout_n_high)={vdd}

.control
save v(xsense_low.inp) v(xsense_low.inn) v(xsense_high.inp) v(xsense_high.inn)
tran 50p 60n
let gate_low = (v(xsense_low.inp) + v(xsense_low.inn)) / 2
let gate_high = (v(xsense_high.inp) + v(xsense_high.inn)) / 2
meas tran start_from_low find gate_low at=0
meas tran start_from_high find gate_high at=0
meas tran v_az_from_low_v find gate_low at=60n
meas tran v_az_from_high_v find gate_high at=60n

* settled once the common mode stays within 2 mV of where it ends
let error_low = abs(gate_low - v_az_from_low_v)
let error_high = abs(gate_high - v_az_from_high_v)
meas tran settle_from_low when error_low=2m fall=last
meas tran settle_from_high when error_high=2m fall=last
let settle_from_low_ns = settle_from_low * 1e9
let settle_from_high_ns = settle_from_high * 1e9
let v_az_difference_mv = (v_az_from_high_v - v_az_from_low_v) * 1e3
echo "settle_from_low_ns = $&settle_from_low_ns"
echo "settle_from_high_ns = $&settle_from_high_ns"
echo "v_az_difference_mv = $&v_az_difference_mv"
.endc
.end
