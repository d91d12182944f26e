# ============================================================================
# sta.tcl  Routed trim search logic at one corner
# ============================================================================

read_liberty $::env(CAL_LIBERTY)
read_verilog $::env(CAL_NETLIST)
link_design regata_cal
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_SPEF)

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set corner $::env(CAL_CORNER)
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set area 0.0
set cells 0
foreach instance [get_cells *] {
  set master [get_lib_cells */[get_property $instance ref_name]]
  set area [expr {$area + [get_property $master area]}]
  incr cells
}

puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -min]]
puts [format "area_%s_um2 = %.1f" $corner $area]
puts [format "cells_%s = %d" $corner $cells]
