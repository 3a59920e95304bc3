Residual offset of the sense path by binary search
.include spice/column.spice
.include spice/sense_amp.spice
.param t=2.5n first=0.25n current=0
* start state of the read under test
* prior_read puts a read of a real cell in the slot before it, with its wordline held for the whole
* WL_EN window, so that the cell splits the bitlines by the full swing. prior_data is the value of
* that read (row 0 holds 1, row 1 holds 0), and alternate=1 takes it from the sample's seed, 1 for
* odd seeds and 0 for even ones, so that half of the samples follow each value. prior_write writes
* prior_data into row 2 instead, and idle gives the idle cycles after the slot. With neither, the
* read starts from reset, whose control levels are those of idle.
.param prior_read=1 prior_write=0 prior_data=1 alternate=1 idle=1
.param read_before={prior_read} write_before={prior_write*(1-prior_read)}
.param prior_op={max(read_before, write_before)}
.param start={first + 4*t + idle*t}
* a read right before keeps AZ open into the read under test
.param burst={read_before*(1-min(idle,1))}
* wordline and cell current lag their clock edge by about this much
.param lag=0.15n
vstart start_time 0 {start}
vprior_read prior_read_flag 0 {prior_read}
vprior_write prior_write_flag 0 {prior_write}
vprior_data prior_data_flag 0 {prior_data}
valternate alternate_flag 0 {alternate}
vidle idle_cycles 0 {idle}

* supplies
vdd vdd 0 {vdd}

* controls as the sequencer gives them, each through a kit buf_4 as its outputs are
* The preamplifier is always on, and in idle and reset AZ is closed. AZ opens at 1.5 T of a read
* and closes at 5.0 T of the last read of a run. EQ is low only in a read's amplify phase, and
* shorts the outputs while AZ is open. ISOLATE is low from 0.5 T to 4.0 T of every read.
vpa_en_source pa_en_source 0 {vdd}
visolate_source isolate_source 0 pwl(0 {vdd} {first+0.5*t} {vdd} {first+0.5*t+50p} {vdd*(1-read_before)}
+ {first+4*t} {vdd*(1-read_before)} {first+4*t+50p} {vdd} {start+0.5*t} {vdd} {start+0.5*t+50p} 0)
vpre_n_source pre_n_source 0 pwl(0 0 {first+t} 0 {first+t+50p} {vdd*prior_op}
+ {first+4*t} {vdd*prior_op} {first+4*t+50p} 0 {start+t} 0 {start+t+50p} {vdd})
vaz_source az_source 0 pwl(0 {vdd} {first+1.5*t} {vdd} {first+1.5*t+50p} {vdd*(1-read_before)}
+ {first+5*t} {vdd*(1-read_before)} {first+5*t+50p} {vdd*(1-burst)} {start+1.5*t} {vdd*(1-burst)} {start+1.5*t+50p} 0)
vsae_source sae_source 0 pwl(0 0 {first+3*t} 0 {first+3*t+50p} {vdd*read_before}
+ {first+4.5*t} {vdd*read_before} {first+4.5*t+50p} 0 {start+3*t} 0 {start+3*t+50p} {vdd})
veq_source eq_source 0 pwl(0 {vdd} {first+2*t} {vdd} {first+2*t+50p} {vdd*(1-read_before)}
+ {first+4*t} {vdd*(1-read_before)} {first+4*t+50p} {vdd} {start+2*t} {vdd} {start+2*t+50p} 0)
vwe_source we_source 0 pwl(0 0 {first+t} 0 {first+t+50p} {vdd*write_before}
+ {first+3.5*t} {vdd*write_before} {first+3.5*t+50p} 0)
vwdata_source wdata_source 0 {vdd*prior_data}
xpa_en pa_en_source 0 0 vdd vdd pa_en sky130_fd_sc_hd__buf_4
xisolate isolate_source 0 0 vdd vdd isolate sky130_fd_sc_hd__buf_4
xpre_n pre_n_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xaz az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_4
xsae sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
xeq eq_source 0 0 vdd vdd eq sky130_fd_sc_hd__buf_4
xwe we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_4
xwdata wdata_source 0 0 vdd vdd wdata sky130_fd_sc_hd__buf_4

* column 0 selected
vlow low 0 0
vhigh high 0 {vdd}
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n high 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1

* row driver: the prior read's row for the whole WL_EN window, and row 2 for a prior write
vwordline0 wordline_source0 0 pwl(0 0 {first+2*t+lag} 0 {first+2*t+lag+50p} {vdd*read_before*prior_data}
+ {first+2.5*t+lag} {vdd*read_before*prior_data} {first+2.5*t+lag+50p} 0)
vwordline1 wordline_source1 0 pwl(0 0 {first+2*t+lag} 0 {first+2*t+lag+50p} {vdd*read_before*(1-prior_data)}
+ {first+2.5*t+lag} {vdd*read_before*(1-prior_data)} {first+2.5*t+lag+50p} 0)
vwordline2 wordline_source2 0 pwl(0 0 {first+2*t+lag} 0 {first+2*t+lag+50p} {vdd*write_before}
+ {first+2.5*t+lag} {vdd*write_before} {first+2.5*t+lag+50p} 0)
xwordline0 wordline_source0 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xwordline1 wordline_source1 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xwordline2 wordline_source2 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2

* read under test: the cell is a current in the WL_EN window
* A positive current pulls BLB down and a negative one BL, so the split BL - BLB follows its sign.
icell_bl bl 0 pwl(0 0 {start+2*t+lag} 0 {start+2*t+lag+50p} {max(-current, 0)}
+ {start+2.5*t+lag} {max(-current, 0)} {start+2.5*t+lag+50p} 0)
icell_blb blb 0 pwl(0 0 {start+2*t+lag} 0 {start+2*t+lag+50p} {max(current, 0)}
+ {start+2.5*t+lag} {max(current, 0)} {start+2.5*t+lag+50p} 0)

* selected column with its sixteen cells and precharge, and the unselected pair
xcolumn bl blb wl0 wl1 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 column
xprecharge_dummy bl1 blb1 pre_n vdd precharge
cdummy bl1 0 10.3f    $ whole load of one line, cells and wire, from scripts/bitline_load.py
cdummyb blb1 0 10.3f  $ same as cdummy
xcolmux bl blb bl1 blb1 sel0 sel0_n low high sbl sblb vdd 0 colmux
xwdriver sbl sblb we wdata vdd 0 wdriver
xsense sbl sblb isolate az pa_en eq sae dout dout_n vdd 0 sense_amp
xload high dout 0 0 vdd vdd q_load sky130_fd_sc_hd__dfxtp_1

* cells and the output latch start in known states; each step must be able to set the latch
.ic v(xcolumn.xcell0_q)={vdd} v(xcolumn.xcell0_qb)=0
.ic v(xcolumn.xcell1_q)=0 v(xcolumn.xcell1_qb)={vdd}
.ic v(xcolumn.xcell2_q)={vdd*(1-prior_data)} v(xcolumn.xcell2_qb)={vdd*prior_data}
.ic v(xcolumn.xcell3_q)=0 v(xcolumn.xcell3_qb)={vdd}
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell4_qb)={vdd}
.ic v(xcolumn.xcell5_q)=0 v(xcolumn.xcell5_qb)={vdd}
.ic v(xcolumn.xcell6_q)=0 v(xcolumn.xcell6_qb)={vdd}
.ic v(xcolumn.xcell7_q)=0 v(xcolumn.xcell7_qb)={vdd}
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell8_qb)={vdd}
.ic v(xcolumn.xcell9_q)=0 v(xcolumn.xcell9_qb)={vdd}
.ic v(xcolumn.xcell10_q)=0 v(xcolumn.xcell10_qb)={vdd}
.ic v(xcolumn.xcell11_q)=0 v(xcolumn.xcell11_qb)={vdd}
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell12_qb)={vdd}
.ic v(xcolumn.xcell13_q)=0 v(xcolumn.xcell13_qb)={vdd}
.ic v(xcolumn.xcell14_q)=0 v(xcolumn.xcell14_qb)={vdd}
.ic v(xcolumn.xcell15_q)=0 v(xcolumn.xcell15_qb)={vdd}
.ic v(dout)=0 v(dout_n)={vdd}

.control
save v(bl) v(blb) v(dout) v(xsense.inp) v(xsense.inn)
let half = @vdd[dc] / 2
let start = @vstart[dc]
let period = 2.5n
let time_cell = start + 2 * period
let time_sae = start + 3 * period
let time_decision = start + 4.36 * period
let time_end = start + 4.4 * period

* take the prior value from the seed's parity
let seed = $rndseed
let odd = seed - 2 * floor(seed / 2)
if @valternate[dc] > 0.5
  alterparam prior_data = $&odd
end
let state_read = @vprior_read[dc]
let state_write = @vprior_write[dc]
let state_idle = @vidle[dc]
let state_data = odd
if @valternate[dc] < 0.5
  let state_data = @vprior_data[dc]
end
echo "start state: read $&state_read, write $&state_write, value $&state_data, idle $&state_idle cycles, seed $&seed"
echo "read under test starts at $&start s"

* bisect the cell current
* Probe 0.5 uA (about 8 mV) on the side that the first step found, before bisecting. Most
* samples lie inside it, and their bracket then closes to the same 15.6 nA (about 0.25 mV) in
* seven steps instead of ten.
let low_bound = -4u
let high_bound = 4u
let inner_bound = 0.5u
let resolution = 8u / 512
let steps = 12
let signal_low = 0
let signal_high = 0
let found_low = 0
let found_high = 0
let count = 0

* Cap the time step at 40 ps, which moved no offset by more than 0.12 mV from a 10 ps cap on
* 40 samples and halves the run time.
while (count < steps) & (high_bound - low_bound > resolution * 1.001)
  let middle = (low_bound + high_bound) / 2
  if count = 1
    let middle = inner_bound
    if high_bound = 0
      let middle = -inner_bound
    end
  end
  alterparam current = $&middle
  reset
  tran 10p $&time_end 0 40p
  let bitline_difference = v(bl) - v(blb)
  meas tran bitline_cell find bitline_difference at=$&time_cell
  meas tran bitline_sae find bitline_difference at=$&time_sae
  let decision = -1
  meas tran decision find v(dout) at=$&time_decision
  if decision < -0.5
    echo "error: no decision"
    break
  end
  let signal = bitline_sae - bitline_cell
  if decision > half
    let high_bound = middle
    let signal_high = signal
    let found_high = 1
  else
    let low_bound = middle
    let signal_low = signal
    let found_low = 1
  end
  echo "step $&count: cell current $&middle A, bitline signal $&signal V, dout $&decision"
  let count = count + 1
end
if found_low & found_high
  let offset_mv = (signal_low + signal_high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "error: the decision never changed, so the offset is outside the search range"
end
.endc
.end
