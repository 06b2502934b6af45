export DESIGN_NAME = umbra_seq
export PLATFORM = sky130hd

# the project's own synthesis, so that the routed cells are the simulated ones
export SYNTH_NETLIST_FILES = build/seq/umbra_seq.v
export SDC_FILE = flow/constraint.sdc

export WORK_HOME = build/flow
export NUM_CORES ?= 2

# slow and fast libraries of the kit, timed together
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, on the site grid (0.46 by 2.72)
export DIE_AREA = 0 0 40.48 40.8
export CORE_AREA = 2.76 2.72 37.72 38.08
export PLACE_DENSITY = 0.6
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
export PRE_GLOBAL_PLACE_TCL = flow/output_drivers.tcl

# Only the gated clock gets a tree. A buffer between the clk pin and the clock
# gate would switch through power-down and add to the sleep current.
export CTS_ARGS = -clk_nets gated_clk -buf_list sky130_fd_sc_hd__clkbuf_2 \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable -repair_clock_nets \
    -dont_use_dummy_load

# conb_1 beside some cells breaks npc.2
export PRE_DETAIL_PLACE_TCL = flow/tie_padding.tcl
export PRE_CTS_TCL = flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/tie_padding.tcl
