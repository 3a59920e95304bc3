# Sequencer timing constraints

current_design sequencer

# Clock
set period 2.5
create_clock -name clk -period $period [get_ports CLK]

# Drive the ports as the testbenches do
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N READ WRITE DIN}]

# Load every output with 30 fF
# The largest load is PRE_N, about 10 um of PMOS gate in the two precharge rows plus its strap.
set_load 0.03 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the requests against the mean clock arrival at the registers
# Before the tree is built this is plain -clock clk, so the flow sources the file again after CTS.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set requests [get_ports {READ WRITE DIN}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $requests
set_input_delay {*}$outside -min 0.05 $requests

# Bound each output from the clock edge that launches it
# The outputs drive device gates, not registers, so no capture edge times them. Each output
# must settle within one period of its launching edge at CLK, tree included. The order of the
# phases rests on the outputs' matched paths (a flop, at most one gate and a buffer each),
# which the whole-path benches simulate in transistors at every corner.
set_max_delay $period -to [all_outputs]
set_min_delay 0.0 -to [all_outputs]

# Reset is asserted asynchronously and released through the two-flop synchroniser,
# so RST_N gets a bound of one period instead of a hold check.
set_max_delay $period -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
