export DESIGN_NAME = pacmix_decoder
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PACMIX_ROOT)/rtl/pacmix_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PACMIX_ROOT)/flow/pacmix_decoder.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export PACMIX_SDC = $(PACMIX_ROOT)/flow/pacmix_decoder.sdc

# CORNERS
# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C: each outside the IP's 1.71 to 1.89 V and -40 to 85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# 27 flops and their logic in a 50 um square: room for 29 pins and their port buffers
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# CODE'S POWER-DOWN GATES
# Inputs straight to their first cells: a port buffer on CODE would switch in power-down (R11).
export BUFFER_PORTS_ARGS = -outputs
export POST_FLOORPLAN_TCL = $(PACMIX_ROOT)/flow/dont_touch.tcl

# TIMING REPAIR
# The tree's latency only exists after CTS: repair there against the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PACMIX_ROOT)/flow/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL = $(PACMIX_ROOT)/flow/read_sdc.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
