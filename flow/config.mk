# ortaf_ctrl in the stock OpenROAD flow

export DESIGN_NAME = ortaf_ctrl
export DESIGN_NICKNAME = ortaf_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ORTAF_ROOT)/rtl/ortaf_ctrl.sv
export SDC_FILE = $(ORTAF_ROOT)/flow/constraint.sdc

# slow and fast corners at the VCCD range of the corner table
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# A fixed die keeps one met4 and one met5 strap inside the core, which a
# utilisation-sized die of a few hundred square microns would not.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.50

# timing repair
# The SDC is sourced again after the clock tree, so repair sees propagated
# clocks at both corners. The flow unsets SDC_FILE by then.
export ORTAF_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ORTAF_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# fixed seed of the detailed router
export OR_SEED = 7

# worst slack at each corner, after the final report
export POST_FINAL_REPORT_TCL = $(ORTAF_ROOT)/flow/corner_slack.tcl
