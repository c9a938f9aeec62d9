read_liberty $::env(DELAY_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
report_checks -path_delay max > /dev/null

# CLOCK PORT
# The converter's own buf_2 drives the clock pin, so the delay at the port
# itself is left out of every figure.
set root [lindex [get_pins -of_objects [get_nets clk]] 0]
set paths [[lindex [$root vertices] 0] path_iterator rise max]
set port_delay [expr {[[$paths next] arrival] * 1e9}]
$paths finish

# CLOCK PIN TO EACH ANALOG OUTPUT
# Latest arrival of the output's rise and of its fall after the rising
# clock edge, in ns.
set ports [get_ports {sample sample_cal cal_en latch_en quiet trim[*] lower_p[*] lower_n[*]}]
set report [open $::env(DELAY_REPORT) w]
puts $report "liberty [file tail $::env(DELAY_LIB)]"
foreach port [lsort -dictionary [lmap object $ports {get_full_name $object}]] {
  set times {}
  foreach edge {-rise_to -fall_to} {
    set path [lindex [find_timing_paths $edge [get_ports $port] -path_delay max] 0]
    lappend times [expr {[get_property [lindex [get_property $path points] end] arrival] - $port_delay}]
  }
  puts $report [format "%s %.4f %.4f" $port {*}$times]
}
close $report
