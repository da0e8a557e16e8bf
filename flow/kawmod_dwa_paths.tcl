# Slack of the combinational path from the quantizer code to the unit selects
report_checks -from [get_ports d*] -to [get_ports sel*] -path_delay max -format full_clock_expanded -digits 3

# A later search frees these path ends, so the slack is read at once
set paths [find_timing_paths -from [get_ports d*] -to [get_ports sel*] -path_delay max]
if {![llength $paths]} {
  puts stderr "no path from d to sel at the $corner corner"
  exit 1
}
set slack [sta::time_sta_ui [[lindex $paths 0] slack]]
if {![string is double -strict $slack] || abs($slack) > 1e6} {
  puts stderr "no d to sel slack at the $corner corner: $slack"
  exit 1
}
puts [format "d_to_sel_slack_%s_ns = %.3f" $corner $slack]
