# kulamp_seq on sky130hd

export DESIGN_NAME = kulamp_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(KULAMP_ROOT)/rtl/kulamp_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KULAMP_ROOT)/flow/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.5

# Close at the Liberty corners nearest slow_cold and fast_hot
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KULAMP_ROOT)/flow/post_cts.tcl
export KULAMP_SDC = $(SDC_FILE)

# Pad the tie cell at each legalisation
export PRE_DETAIL_PLACE_TCL = $(KULAMP_ROOT)/flow/pad_tie_cells.tcl
export PRE_CTS_TCL = $(KULAMP_ROOT)/flow/pad_tie_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KULAMP_ROOT)/flow/pad_tie_cells.tcl

# Share the machine
export NUM_CORES = 2
