Write driver writing both ends of a column through the mux, and leaving a read split alone
.param t=2.5n op={4*t} edge=50p swing=0.06 data_delay=0.1n
* Solve with KLU, as the whole-path benches do.
.options klu

* set the supplies
vdd vdd 0 {vdd}
vswing swing 0 {swing}
vlow low 0 0

* run five writes of 4 T (1, 0 and 1 into cell 0, then 0 and 1 into cell 15) and two reads
* Each write follows a write of the opposite value into a cell that holds that value, so it
* starts with the bitline it needs high only just restored by the precharge.
vpre_n pre_n_source 0 pulse(0 {vdd} {t} {edge} {edge} {3*t-edge} {op})
vwl_en wl_en_source 0 pulse(0 {vdd} {2*t} {edge} {edge} {0.5*t-edge} {op})
vwe we_source 0 pwl(0 0 {0*op+t} 0 {0*op+t+edge} {vdd} {0*op+3.5*t} {vdd} {0*op+3.5*t+edge} 0
+ {1*op+t} 0 {1*op+t+edge} {vdd} {1*op+3.5*t} {vdd} {1*op+3.5*t+edge} 0
+ {2*op+t} 0 {2*op+t+edge} {vdd} {2*op+3.5*t} {vdd} {2*op+3.5*t+edge} 0
+ {3*op+t} 0 {3*op+t+edge} {vdd} {3*op+3.5*t} {vdd} {3*op+3.5*t+edge} 0
+ {4*op+t} 0 {4*op+t+edge} {vdd} {4*op+3.5*t} {vdd} {4*op+3.5*t+edge} 0)
vrow0 row0 0 pwl(0 {vdd} {3*op+data_delay} {vdd} {3*op+data_delay+edge} 0)
vrow15 row15 0 pwl(0 0 {3*op+data_delay} 0 {3*op+data_delay+edge} {vdd} {5*op+data_delay} {vdd} {5*op+data_delay+edge} 0)

* hold the write data, then toggle DIN every 0.5 ns through both reads
vdin_write din_write 0 pwl(0 {vdd} {1*op+data_delay} {vdd} {1*op+data_delay+edge} 0
+ {2*op+data_delay} 0 {2*op+data_delay+edge} {vdd} {3*op+data_delay} {vdd} {3*op+data_delay+edge} 0
+ {4*op+data_delay} 0 {4*op+data_delay+edge} {vdd} {5*op+data_delay} {vdd} {5*op+data_delay+edge} 0)
vdin_toggle din_source din_write pulse(0 {vdd} {5*op+0.5*t} {edge} {edge} {0.5n-edge} 1n)

* drive the controls through kit cells
xpre_n pre_n_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_2
xwl_en wl_en_source 0 0 vdd vdd wl_en sky130_fd_sc_hd__buf_2
xwe we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xdin din_source 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xwordline0 wl_en row0 0 0 vdd vdd wl0 sky130_fd_sc_hd__and2_2
xwordline15 wl_en row15 0 0 vdd vdd wl15 sky130_fd_sc_hd__and2_2

* select pair 0
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel0_n sel0 0 0 vdd vdd sel0_n sky130_fd_sc_hd__inv_1
xsel1 sel0 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel1_n sel1 0 0 vdd vdd sel1_n sky130_fd_sc_hd__inv_1

* place the column on pair 0 and the dummy column on pair 1
xcolumn bl0 blb0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_n vdd 0 column
xdummy bl1 blb1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 column

* load the sense bitlines with the driver and the sense amplifier
* The read-phase load stays on through the writes, where the isolated sense amplifier loads SBL
* far less, so the writes and the bitline restore are judged slower than they are.
xcolmux bl0 blb0 bl1 blb1 sel0 sel0_n sel1 sel1_n sbl sblb vdd 0 colmux
xwdriver sbl sblb we din vdd 0 wdriver
csense sbl 0 55.8f    $ extracted sense amplifier and write driver seen from SBL in the read phase, 55.79 fF at tt (scripts/bitline_load.py)
csenseb sblb 0 55.8f  $ same as csense

* hold the read split through 100 Ohm from 1.1 T, and release it at the end of the wordline window
vsplit_sbl split_sbl 0 pwl(0 {vdd} {6*op} {vdd} {6*op+edge} {vdd-swing})
vsplit_sblb split_sblb 0 pwl(0 {vdd-swing} {6*op} {vdd-swing} {6*op+edge} {vdd})
vconnect connect 0 pwl(0 0 {5*op+1.1*t} 0 {5*op+1.1*t+edge} 1 {5*op+2.5*t-edge} 1 {5*op+2.5*t} 0
+ {6*op+1.1*t} 0 {6*op+1.1*t+edge} 1 {6*op+2.5*t-edge} 1 {6*op+2.5*t} 0)
bhold_sbl sbl 0 i=v(connect)*(v(sbl)-v(split_sbl))*0.01
bhold_sblb sblb 0 i=v(connect)*(v(sblb)-v(split_sblb))*0.01

* build a reference read path without the driver, with the cell states that the writes leave
* The column's own leakage moves a split by up to 0.6 mV at the hot corners, so the driver is
* judged by how much more its path moves than this one.
xcolumn_reference bl0_reference blb0_reference 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 column
xdummy_reference bl1_reference blb1_reference 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vdd 0 column
xcolmux_reference bl0_reference blb0_reference bl1_reference blb1_reference sel0 sel0_n sel1 sel1_n
+ sbl_reference sblb_reference vdd 0 colmux
csense_reference sbl_reference 0 55.8f    $ as csense
csenseb_reference sblb_reference 0 55.8f  $ as csense
bhold_sbl_reference sbl_reference 0 i=v(connect)*(v(sbl_reference)-v(split_sbl))*0.01
bhold_sblb_reference sblb_reference 0 i=v(connect)*(v(sblb_reference)-v(split_sblb))*0.01

* start cell 0 at 0 and cell 15 at 1
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0
.ic v(xdummy.xcell0.q)=0 v(xdummy.xcell0.qb)={vdd}
.ic v(xdummy.xcell1.q)=0 v(xdummy.xcell1.qb)={vdd}
.ic v(xdummy.xcell2.q)=0 v(xdummy.xcell2.qb)={vdd}
.ic v(xdummy.xcell3.q)=0 v(xdummy.xcell3.qb)={vdd}
.ic v(xdummy.xcell4.q)=0 v(xdummy.xcell4.qb)={vdd}
.ic v(xdummy.xcell5.q)=0 v(xdummy.xcell5.qb)={vdd}
.ic v(xdummy.xcell6.q)=0 v(xdummy.xcell6.qb)={vdd}
.ic v(xdummy.xcell7.q)=0 v(xdummy.xcell7.qb)={vdd}
.ic v(xdummy.xcell8.q)=0 v(xdummy.xcell8.qb)={vdd}
.ic v(xdummy.xcell9.q)=0 v(xdummy.xcell9.qb)={vdd}
.ic v(xdummy.xcell10.q)=0 v(xdummy.xcell10.qb)={vdd}
.ic v(xdummy.xcell11.q)=0 v(xdummy.xcell11.qb)={vdd}
.ic v(xdummy.xcell12.q)=0 v(xdummy.xcell12.qb)={vdd}
.ic v(xdummy.xcell13.q)=0 v(xdummy.xcell13.qb)={vdd}
.ic v(xdummy.xcell14.q)=0 v(xdummy.xcell14.qb)={vdd}
.ic v(xdummy.xcell15.q)=0 v(xdummy.xcell15.qb)={vdd}

* start the reference cells as the writes leave them
.ic v(xcolumn_reference.xcell0.q)={vdd} v(xcolumn_reference.xcell0.qb)=0
.ic v(xcolumn_reference.xcell1.q)=0 v(xcolumn_reference.xcell1.qb)={vdd}
.ic v(xcolumn_reference.xcell2.q)=0 v(xcolumn_reference.xcell2.qb)={vdd}
.ic v(xcolumn_reference.xcell3.q)=0 v(xcolumn_reference.xcell3.qb)={vdd}
.ic v(xcolumn_reference.xcell4.q)=0 v(xcolumn_reference.xcell4.qb)={vdd}
.ic v(xcolumn_reference.xcell5.q)=0 v(xcolumn_reference.xcell5.qb)={vdd}
.ic v(xcolumn_reference.xcell6.q)=0 v(xcolumn_reference.xcell6.qb)={vdd}
.ic v(xcolumn_reference.xcell7.q)=0 v(xcolumn_reference.xcell7.qb)={vdd}
.ic v(xcolumn_reference.xcell8.q)=0 v(xcolumn_reference.xcell8.qb)={vdd}
.ic v(xcolumn_reference.xcell9.q)=0 v(xcolumn_reference.xcell9.qb)={vdd}
.ic v(xcolumn_reference.xcell10.q)=0 v(xcolumn_reference.xcell10.qb)={vdd}
.ic v(xcolumn_reference.xcell11.q)=0 v(xcolumn_reference.xcell11.qb)={vdd}
.ic v(xcolumn_reference.xcell12.q)=0 v(xcolumn_reference.xcell12.qb)={vdd}
.ic v(xcolumn_reference.xcell13.q)=0 v(xcolumn_reference.xcell13.qb)={vdd}
.ic v(xcolumn_reference.xcell14.q)=0 v(xcolumn_reference.xcell14.qb)={vdd}
.ic v(xcolumn_reference.xcell15.q)={vdd} v(xcolumn_reference.xcell15.qb)=0
.ic v(xdummy_reference.xcell0.q)=0 v(xdummy_reference.xcell0.qb)={vdd}
.ic v(xdummy_reference.xcell1.q)=0 v(xdummy_reference.xcell1.qb)={vdd}
.ic v(xdummy_reference.xcell2.q)=0 v(xdummy_reference.xcell2.qb)={vdd}
.ic v(xdummy_reference.xcell3.q)=0 v(xdummy_reference.xcell3.qb)={vdd}
.ic v(xdummy_reference.xcell4.q)=0 v(xdummy_reference.xcell4.qb)={vdd}
.ic v(xdummy_reference.xcell5.q)=0 v(xdummy_reference.xcell5.qb)={vdd}
.ic v(xdummy_reference.xcell6.q)=0 v(xdummy_reference.xcell6.qb)={vdd}
.ic v(xdummy_reference.xcell7.q)=0 v(xdummy_reference.xcell7.qb)={vdd}
.ic v(xdummy_reference.xcell8.q)=0 v(xdummy_reference.xcell8.qb)={vdd}
.ic v(xdummy_reference.xcell9.q)=0 v(xdummy_reference.xcell9.qb)={vdd}
.ic v(xdummy_reference.xcell10.q)=0 v(xdummy_reference.xcell10.qb)={vdd}
.ic v(xdummy_reference.xcell11.q)=0 v(xdummy_reference.xcell11.qb)={vdd}
.ic v(xdummy_reference.xcell12.q)=0 v(xdummy_reference.xcell12.qb)={vdd}
.ic v(xdummy_reference.xcell13.q)=0 v(xdummy_reference.xcell13.qb)={vdd}
.ic v(xdummy_reference.xcell14.q)=0 v(xdummy_reference.xcell14.qb)={vdd}
.ic v(xdummy_reference.xcell15.q)=0 v(xdummy_reference.xcell15.qb)={vdd}

.control
save v(sbl) v(sblb) v(sbl_reference) v(sblb_reference) v(wl0) v(wl15) v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
tran 5p 70n
let supply = @vdd[dc]
let half = supply / 2
let swing = @vswing[dc]
let t = 2.5e-9
let op = 4 * t
let errors = 0

* judge each write when its wordline falls and at the end of the operation
* The cell must have flipped by the wordline's fall, and must hold both nodes within 10 % of the
* rails by 4.0 T. A measure that fails is an error.
compose rows values 0 0 0 15 15
compose values values 1 0 1 0 1
let count = 0
while count < 5
  let row = rows[count]
  let value = values[count]
  let far = row / 15
  let wordline = v(wl0) * (1 - far) + v(wl15) * far
  let cell_q = v(xcolumn.xcell0.q) * (1 - far) + v(xcolumn.xcell15.q) * far
  let cell_qb = v(xcolumn.xcell0.qb) * (1 - far) + v(xcolumn.xcell15.qb) * far
  let start = count * op
  let window_from = start + 2 * t
  let window_to = start + 3 * t
  let finish = start + 4 * t
  let wl_fall = -1
  let q_fall = -1
  let qb_fall = -1
  let q_end = -1
  let qb_end = -1
  meas tran wl_fall when wordline=$&half fall=1 from=$&window_from to=$&window_to
  if wl_fall > 0
    meas tran q_fall find cell_q at=$&wl_fall
    meas tran qb_fall find cell_qb at=$&wl_fall
  end
  meas tran q_end find cell_q at=$&finish
  meas tran qb_end find cell_qb at=$&finish
  if wl_fall < 0 | q_fall < -0.5 | qb_fall < -0.5 | q_end < -0.5 | qb_end < -0.5
    echo "write $&count of $&value into cell $&row: error: a measure failed"
    let errors = errors + 1
  else
    let high_fall = value * q_fall + (1 - value) * qb_fall
    let low_fall = value * qb_fall + (1 - value) * q_fall
    let high_end = value * q_end + (1 - value) * qb_end
    let low_end = value * qb_end + (1 - value) * q_end
    if high_fall < half | low_fall > half
      let errors = errors + 1
      echo "write $&count of $&value into cell $&row: error: not flipped when the wordline fell, high node $&high_fall V, low node $&low_fall V"
    else
      if high_end < 0.9 * supply | low_end > 0.1 * supply
        let errors = errors + 1
        echo "write $&count of $&value into cell $&row: error: high node $&high_end V and low node $&low_end V at 4.0 T"
      else
        echo "write $&count of $&value into cell $&row: high node $&high_fall V and low node $&low_fall V when the wordline fell"
      end
    end
  end
  let count = count + 1
end

* judge each read over the decision window, 2.5 T to 4.0 T, against the reference path
* A split that the hold did not set within 5 mV is an error, as is a failed measure.
let sense_split = v(sbl) - v(sblb)
let driver_shift = sense_split - (v(sbl_reference) - v(sblb_reference))
let largest = 0
let largest_path = 0
let measured = 0
while count < 7
  let start = count * op
  let window_from = start + 2.5 * t
  let window_to = start + 4 * t
  let expected = swing * (11 - 2 * count)
  let split_start = 1e3
  let split_high = 1e3
  let split_low = 1e3
  let shift_start = 1e3
  let shift_high = 1e3
  let shift_low = 1e3
  meas tran split_start find sense_split at=$&window_from
  meas tran split_high max sense_split from=$&window_from to=$&window_to
  meas tran split_low min sense_split from=$&window_from to=$&window_to
  meas tran shift_start find driver_shift at=$&window_from
  meas tran shift_high max driver_shift from=$&window_from to=$&window_to
  meas tran shift_low min driver_shift from=$&window_from to=$&window_to
  if split_start > 1e2 | split_high > 1e2 | split_low > 1e2 | shift_start > 1e2 | shift_high > 1e2 | shift_low > 1e2
    echo "read $&count: error: a measure failed"
    let errors = errors + 1
  else
    let path_drift = split_high - split_start
    if split_start - split_low > path_drift
      let path_drift = split_start - split_low
    end
    let drift = shift_high - shift_start
    if shift_start - shift_low > drift
      let drift = shift_start - shift_low
    end
    if abs(split_start - expected) > 5e-3
      let errors = errors + 1
      echo "read $&count: error: split of $&split_start V set against $&expected V"
    else
      let measured = measured + 1
      if drift > 1e-3
        let errors = errors + 1
        echo "read $&count: error: the driver moved a split of $&split_start V by $&drift V"
      else
        echo "read $&count: the driver moved a split of $&split_start V by $&drift V, the path by $&path_drift V"
      end
    end
    if drift > largest
      let largest = drift
    end
    if path_drift > largest_path
      let largest_path = path_drift
    end
  end
  let count = count + 1
end
if measured = 2
  let largest_drift_mv = largest * 1e3
  let path_drift_mv = largest_path * 1e3
  echo "largest_drift_mv = $&largest_drift_mv"
  echo "path_drift_mv = $&path_drift_mv"
end
echo "errors = $&errors"
.endc
.end
