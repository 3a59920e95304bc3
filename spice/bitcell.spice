* Six-transistor bitcell
.subckt bitcell BL BLB WL VDD VSS

* access devices
xaccess_q BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.70     $ long channel sets the read current to 38 to 82 uA over the corners
xaccess_qb BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.70   $ same as xaccess_q

* cross-coupled inverters
xdown_q Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42      $ cell ratio 3.3 against the access device, read bump below 0.25 V
xdown_qb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.70 ps=1.42     $ same as xdown_q
xup_q Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ pull-up ratio 0.63, weak enough to write at fs_hot
xup_qb QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ same as xup_q
.ends bitcell
