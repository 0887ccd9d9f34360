# Calibration logic on sky130hd

export DESIGN_NAME = wg_cal
export DESIGN_NICKNAME = wg_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(WG_ROOT)/rtl/wg_cal.sv
export SDC_FILE = $(WG_ROOT)/flow/wg_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The supply runs from 1.62 to 1.98 V. The kit's nearest views are the slow
# corner at 1.60 V and 100 C and the fast corner at 1.95 V and -40 C.
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is made wide enough for two met4 and two met5 straps of the
# platform's power grid, which a utilisation target would not give a design
# this small.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Reports
export POST_FINAL_REPORT_TCL = $(WG_ROOT)/flow/corner_slack.tcl
