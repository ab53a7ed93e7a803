# LIFSHA_ROOT is set by flow/run.tcl to the project's root
export DESIGN_NAME = lifsha_ctrl
export DESIGN_NICKNAME = lifsha_ctrl
export PLATFORM = sky130hd

# NETLIST
# The flow starts from scripts/ctrl_netlist.tcl's netlist, the one simulated as transistors
export SYNTH_NETLIST_FILES = $(LIFSHA_ROOT)/build/ctrl/lifsha_ctrl.v
export VERILOG_FILES = $(LIFSHA_ROOT)/rtl/lifsha_ctrl.sv
export SDC_FILE = $(LIFSHA_ROOT)/flow/lifsha_ctrl.sdc

# CORNERS
# The kit's views nearest 1.62 and 1.98 V; at -40 C both time worse than the
# 100 C ones here (slow: setup, fast: hold)
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CELLS
# dlygate4sd3_1 leaks 0.39 uA at ss_hot in the kit's models, so hold repair must not pick it
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__conb_1

# Port buffers and timing-driven placement's buffers would part the layout's
# netlist from the simulated one, for 90 ns of slack that needs none
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
