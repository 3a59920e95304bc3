# Sequencer flow settings for sky130hd

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# Take the project's own gate netlist
# The flow then places the gates that the benches simulate, after the synthesis
# script has checked every half-cycle path.
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/sequencer/sequencer.v
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc

# Keep the SDC's path under a name of our own, because the CTS step unsets SDC_FILE
export SEQUENCER_SDC = $(SDC_FILE)

# Time and repair at the slow and fast corners
# At 1.60 V the cold ss view is slower than the hot one, and at 1.95 V the cold ff
# view is the faster one for hold.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree against the port budgets
# The SDC must be read again once the tree exists, and the stock step would repair
# against the budgets of the ideal clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Let timing repair choose any drive strength
# The platform's file is read after this one and sets 1, so only an override holds.
override export MATCH_CELL_FOOTPRINT = 0

# Report the slack of each corner beside the stock final report
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
