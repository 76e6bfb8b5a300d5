export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_control.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the kit's cold slow view has slower flops than its hot one, so the flow repairs at
# -40 C. The fast view at 1.95 V is the kit's nearest to the converter's 1.98 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# CELLS
# Flops with set take up to 1.3 ns from clock to Q at the slow corner, against 0.8 ns for those
# with reset, so registers that reset to 1 are mapped as reset flops with inverted data.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfsbn_* \
    sky130_fd_sc_hd__dfbbp_* sky130_fd_sc_hd__dfbbn_*

# PORTS
# Inputs get a buffer, so cmp loads the latch's output stage with one gate. Outputs keep their own
# gates, which repair sizes for the DAC loads, because a port buffer would add a stage.
export BUFFER_PORTS_ARGS = -inputs

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# PINS
# The last met4 stripe of the power grid can fall within a micron of the right edge, and its via
# stacks then leave no met3 spacing to pins there, which detailed routing never clears. The pins
# stay off that edge.
export PLACE_PINS_ARGS = -exclude right:*

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/delay_buffers.tcl

# TIE CELL PADDING
# conb_1 beside some cells breaks npc.2, so it keeps a free site either side at every legalisation.
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
