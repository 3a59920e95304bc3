# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/sequencer/sequencer.v
file mkdir [file dirname $output]

# Read the cell views and the design
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer

# Keep every flop
# The source flop of a half-cycle copy can share its D with a state flop, and opt_merge
# would fold the two into one flop whose larger load lands on the half-cycle path.
yosys proc
setattr -set keep 1 {t:$aldff} {t:$adff} {t:$dff}
synth -top sequencer -flatten

# Map flops and logic to kit cells
# Keep the low-power isolation and probe cells out, because they are meant for
# power domains and test rather than plain logic.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap -liberty $liberty {*}$avoid
opt
# Keep the three- and four-input OR and NOR cells and the mux out of the logic too. They are
# the slowest cells at ss_n40C_1v60, where an or3b_1 in the request decode took 1.1 ns of the
# 1.2 ns that a cycle leaves between two flops (doc/notes/flow-setup-slack.md).
set slow {-dont_use sky130_fd_sc_hd__or3* -dont_use sky130_fd_sc_hd__or4*
          -dont_use sky130_fd_sc_hd__nor3* -dont_use sky130_fd_sc_hd__nor4*
          -dont_use sky130_fd_sc_hd__mux2_*}
abc -liberty $liberty {*}$avoid {*}$slow
opt_clean

# Drive every output through a buffer
# The outputs reach device gates of some tens of fF in the sense path, which a
# flop or a minimum gate would drive with slow edges.
iopadmap -bits -outpad sky130_fd_sc_hd__buf_4 A:X
opt_clean -purge

# Replace constants with tie cells and assignments with buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets -ports
opt_clean -purge

# Check the half-cycle paths
# Every falling-edge flop must take its D straight from a rising-edge flop.
select -assert-min 1 t:sky130_fd_sc_hd__dfrtn_*
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dl* %u t:sky130_fd_sc_hd__dfrtp_* %d t:sky130_fd_sc_hd__dfrtn_* %d
select -set fall_data t:sky130_fd_sc_hd__dfrtn_* %ci1:+\[D\] w:* %i
select -set fall_sources @fall_data %ci1 c:* %i
select -assert-none @fall_data i:* %i
select -assert-none @fall_sources t:sky130_fd_sc_hd__dfrtp_* %d

# Refuse cells outside the kit
select -assert-none t:* t:sky130_fd_sc_hd__* %d
check -assert

stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
puts "wrote $output"
