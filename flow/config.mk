# ======================================================================
# config.mk    stock-flow settings of the controller
# ======================================================================
export DESIGN_NAME     = etm_ctrl
export DESIGN_NICKNAME = etm_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/etm_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/etm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# The platform repairs at typical alone unless it is given both ends.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# The platform's smallest buffer at the ports is a delay cell, which
# would add some 1.3 ns to the raw path from H to SA and SB.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# The die is wider than the cells need, so the met4 and met5 straps of
# the platform's grid land inside the core at least twice.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.45
