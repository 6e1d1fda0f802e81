#-----------------------------------------------------------------------
# config.mk
# ORFS configuration of pump_ctrl on sky130hd
#-----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_DIR)/../..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX_DIR  := $(PDK_ROOT)/sky130A/libs.tech/openlane

# ------------------------------------------------------------ design
export DESIGN_NAME        = pump_ctrl
export DESIGN_NICKNAME    = pump_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/pump_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export PUMP_CTRL_SDC      = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------ corners
# Cold is the slower end at 1.60 V and the faster one at 1.95 V, so these
# two views bound both setup and hold over -40 to 105 C. The kit has no
# view at the supply limits of 1.62 and 1.98 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# RC rules of the corner timing in metboost/flow.py
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

# ------------------------------------------------------------ floorplan
# The placed cells, taps and tree fill 30 % of the core.
export DIE_AREA      = 0 0 40 40
export CORE_AREA     = 5.52 5.44 34.5 34.0
export PDN_TCL       = $(FLOW_DIR)/pdn.tcl
export PLACE_DENSITY = 0.5

# buffer_ports picks the delay cell clkdlybuf4s15_1 by itself, which
# would put 0.8 ns and a slow edge on pclk.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------ timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/post_final.tcl

# ------------------------------------------------------------ power nets
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0
