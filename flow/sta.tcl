# Slack of the routed design at one library corner, named by CAL_CORNER
set corner $::env(CAL_CORNER)
set results $::env(CAL_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CAL_LIBERTY)
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# An unconstrained design reports an infinite slack, which must not pass
foreach {side name} {max setup min hold} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "no $name slack at the $corner corner: $slack"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
}
