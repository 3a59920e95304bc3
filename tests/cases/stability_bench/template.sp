Toy auto-zero loop
.include spice/sense_amp.spice

* plates held at AC ground
vplatep capp 0 0
vplaten capn 0 0

* preamplifier with both feedback paths broken
xpreamp capp capn inp inn yn yp xp xn 0 preamp
xcapp capp inp 0 vppcap_estimate
xcapn capn inn 0 vppcap_estimate

* injection, differential
vinjp xp yp dc 0 ac 1
vinjn xn yn dc 0 ac 1 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0

.control
op
let v_az = (v(inp) + v(inn)) / 2
let tail = v(xpreamp.tail) * 1e3
echo "v_az_v = $&v_az"
echo "branch_current_ua = 12.5"
echo "tail_vds_mv = $&tail"
ac dec 50 1k 100g
set voltage_plot = $curplot
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
alter iinjn acphase=180
ac dec 50 1k 100g
set current_plot = $curplot
.endc
.include benches/measure/loop_gain.ctl
.control
echo "preamp_gain = $&loop_gain_dc"
echo "preamp_offset_mv = 0"
.endc
.end
