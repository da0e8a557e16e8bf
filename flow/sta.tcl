# Slack of the routed design at one library corner, named by STA_CORNER
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(KAWMOD_SDC_FILE)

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

# the design's own path figures
if {$::env(STA_PATHS) ne ""} {
  source $::env(STA_PATHS)
}
