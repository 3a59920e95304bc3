Two-pole differential loop with a known margin
* forward: gate node g drives a transconductor into y; return: y through the break to x, rs to g
gp yp 0 gp 0 1m
gn yn 0 gn 0 1m
rop yp 0 100k
ron yn 0 100k
cop yp 0 100f
con yn 0 100f
rsp xp gp 10k
rsn xn gn 10k
cgp gp 0 100f
cgn gn 0 100f
vinjp xp yp dc 0 ac 1
vinjn xn yn dc 0 ac 1 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0
.control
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
.end
