Input-referred noise of the sense path
.include spice/sense_amp.spice

* supplies
vdd vdd 0 {vdd}

* controls through kit inverters; az_input sets the phase
vcontrol_low low 0 0
vcontrol_high high 0 {vdd}
vaz_input az_input 0 0
xisolate high 0 0 vdd vdd isolate sky130_fd_sc_hd__inv_1
xaz az_input 0 0 vdd vdd az sky130_fd_sc_hd__inv_1
xpa_en low 0 0 vdd vdd pa_en sky130_fd_sc_hd__inv_1
xsae high 0 0 vdd vdd sae sky130_fd_sc_hd__inv_1
xeq high 0 0 vdd vdd eq sky130_fd_sc_hd__inv_1
xpre_n low 0 0 vdd vdd pre_n sky130_fd_sc_hd__inv_1
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n high 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1

* bitlines: the selected pair floats, as it does from the release of PRE_N in a read
* The 1 GOhm drive only sets the operating point. Its corner near 5 kHz leaves the bitlines
* floating over the integrated band, so their precharge noise, frozen before AZ opens, stays out.
vbitline bitline_drive 0 dc {vdd} ac 0.5
vbitlineb bitlineb_drive 0 dc {vdd} ac 0.5 180
rbitline bitline_drive bl 1g
rbitlineb bitlineb_drive blb 1g
cbitline bl 0 10.3f    $ cells and wire of the extracted column without its precharge (scripts/bitline_load.py)
cbitlineb blb 0 10.3f  $ same as cbitline
xprecharge bl blb pre_n vdd precharge
xprecharge_dummy bl1 blb1 high vdd precharge
cdummy bl1 0 10.3f    $ same as cbitline
cdummyb blb1 0 10.3f  $ same as cbitline
xcolmux bl blb bl1 blb1 sel0 sel0_n low high sbl sblb vdd 0 colmux
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp

* gate holds for the amplify phase
* The gates float while AZ is open, so a DC solution would put them wherever the switches' and
* junctions' leakage balances. Hold each at its auto-zero level through 1 GOhm instead, set from
* the operating point below; at 1 MHz that is under 1 % of the gate node's admittance.
vhold_p hold_p 0 0
vhold_n hold_n 0 0
rhold_p xsense.inp hold_p 1g
rhold_n xsense.inn hold_n 1g

.control
let supply = @vdd[dc]
alter rhold_p noisy = 0
alter rhold_n noisy = 0

* hold each gate at its auto-zero level
op
let level_p = v(xsense.inp)
let level_n = v(xsense.inn)
alter vhold_p dc = $&level_p
alter vhold_n dc = $&level_n

* Integrate from 1 MHz: auto-zero cancels what changes little between the store and the decision,
* 4 ns apart, so slower flicker noise leaves no error.

* sample the gates in the auto-zero phase
noise v(xsense.inp, xsense.inn) vbitline dec 20 1meg 100g
set sampled_v = "$&onoise_total"

* amplify: the switches are open, and the holds keep the gates at their auto-zero levels
alter vaz_input dc = $&supply
ac dec 20 1k 100g

* Refer the gains to the cell-side bitline difference, not to the drive, which the 1 GOhm
* resistors attenuate. Take them at 10 MHz, above the corner that the switches' leakage makes
* with Cs when hot.
let bitline_curve = abs(v(bl) - v(blb))
let alpha_curve = abs(v(xsense.inp) - v(xsense.inn)) / bitline_curve
let gain_curve = abs(v(xsense.outp) - v(xsense.outn)) / bitline_curve
meas ac alpha find alpha_curve at=10meg
meas ac gain find gain_curve at=10meg
set alpha_value = "$&alpha"
set gain_value = "$&gain"
noise v(xsense.outp, xsense.outn) vbitline dec 20 1meg 100g
set amplify_v = "$&onoise_total"

* repeat both phases with the drive resistors silent, for the drive's own share
alter rbitline noisy = 0
alter rbitlineb noisy = 0
noise v(xsense.outp, xsense.outn) vbitline dec 20 1meg 100g
set amplify_quiet_v = "$&onoise_total"
alter vaz_input dc = 0
noise v(xsense.inp, xsense.inn) vbitline dec 20 1meg 100g
set sampled_quiet_v = "$&onoise_total"

let sampled_mv = $sampled_v / $alpha_value * 1e3
let amplify_mv = $amplify_v / $gain_value * 1e3
let total_mv = sqrt(sampled_mv^2 + amplify_mv^2)
let sampled_quiet_mv = $sampled_quiet_v / $alpha_value * 1e3
let amplify_quiet_mv = $amplify_quiet_v / $gain_value * 1e3
let quiet_mv = sqrt(sampled_quiet_mv^2 + amplify_quiet_mv^2)
let drive_share_mv = sqrt(abs(total_mv^2 - quiet_mv^2))
echo "alpha = $alpha_value"
echo "gain_bitline_to_output = $gain_value"
echo "sampled_ktc_mv = $&sampled_mv"
echo "amplify_mv = $&amplify_mv"
echo "drive_share_mv = $&drive_share_mv"
echo "noise_mv = $&total_mv"
echo "note: noise_mv is an estimate from .noise, the gate noise sampled in the auto-zero phase and the amplify phase's output noise over the gain, with the bitlines floating"
.endc
.end
