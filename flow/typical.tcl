read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SWITCHING ACTIVITY
# No vectors are applied. comp carries one random decision a cycle, which is
# 0.5 transitions a cycle, and rst_n stays high after start-up. OpenSTA
# propagates these and the clock through the netlist on its own.
set_power_activity -input_ports comp -activity 0.5
set_power_activity -input_ports rst_n -activity 0 -duty 1

# CELL AREA
# Fill cells are left out, as report_design_area does, and tap cells are kept.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller]} {
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
}

# REPORT
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
set report [open $::env(REPORTS_DIR)/6_typical.rpt w]
puts $report "liberty [file tail $::env(TYPICAL_LIB)]"
puts $report "clock_period_ns [format %.3f [get_property [get_clocks clk] period]]"
puts $report "cell_area_um2 [format %.1f $area]"
puts $report "internal_power_mw [format %.4f [expr {$internal * 1e3}]]"
puts $report "switching_power_mw [format %.4f [expr {$switching * 1e3}]]"
puts $report "leakage_power_mw [format %.6f [expr {$leakage * 1e3}]]"
puts $report "total_power_mw [format %.4f [expr {$total * 1e3}]]"
close $report
report_power
