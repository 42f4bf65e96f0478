# Sarzo sequencer on sky130hd, stock OpenROAD flow

export DESIGN_NAME = sarzo_seq
export PLATFORM    = sky130hd

SARZO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(SARZO_FLOW)/../rtl/sarzo_seq.sv
export SDC_FILE      = $(SARZO_FLOW)/sarzo_seq.sdc

# Repair and timing at both ends
# Both views lie outside the 1.7 to 1.9 V supply range, on the safe side.
SARZO_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SARZO_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SARZO_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# Clock tree
# The tree is built of small buffers, with no delay buffers to balance the gated branches
# against the free-running one and no dummy loads. At 1 MHz neither drive nor balance buys
# anything, and the default clkbuf_16 alone took about two thirds of the sequencer's power.
# Hold is repaired on the data paths instead, which switch far less often than the clock.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -dont_use_dummy_load -buf_list sky130_fd_sc_hd__clkbuf_2
