# ======================================================================
# etm_ctrl.sdc    timing constraints of the controller
# ======================================================================
current_design etm_ctrl

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
set clock_period 20.0
set io_share     0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# Every input but the clock is asynchronous to it, and the budgets below
# only bound its paths. SA and SB are required early, which leaves
# raw_budget for the path from H, L and B through the switch decode that
# the loop sees without a clock.
set raw_budget 3.0
set inputs     [all_inputs -no_clocks]
set switches   [get_ports {sa sb}]
set others     [get_ports {swen pre laen biasen ready}]
set io_delay   [expr {$clock_period * $io_share}]

set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk $others
set_output_delay [expr {$clock_period - $io_delay - $raw_budget}] -clock clk $switches

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# The two H edge flops are clocked by H itself and stay unclocked here,
# because their crossing into clk is asynchronous by design.
