# ======================================================================
# timing.tcl    derated timing of the routed controller, one corner
# ======================================================================
read_db      $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc     $::env(RESULTS)/6_final.sdc
read_spef    $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------
# Derate on cells and nets, clock and data alike
# ----------------------------------------------------------------------
set derate [expr {$::env(DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -from [get_ports {h l b}] -to [get_ports {sa sb}] -format full

# ----------------------------------------------------------------------
# Figures of this corner
# ----------------------------------------------------------------------
set logic_cells 0
foreach cell [get_cells *] {
    if {![regexp {__(fill|tap|decap)} [get_property $cell ref_name]]} {
        incr logic_cells
    }
}

puts "derate_pct = $::env(DERATE_PCT)"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "antenna_violations = [check_antennas]"
puts "logic_cells = $logic_cells"
