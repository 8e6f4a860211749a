# Derated slack at one corner

foreach name {SLACK_ODB SLACK_LIBS SLACK_SDC SLACK_SPEF SLACK_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "slack.tcl: $name is not set"
    exit 1
  }
}
foreach path [list $::env(SLACK_ODB) $::env(SLACK_SDC) $::env(SLACK_SPEF) {*}$::env(SLACK_LIBS)] {
  if { ![file readable $path] } {
    puts "slack.tcl: cannot read $path"
    exit 1
  }
}

# Load the routed design at this corner
read_db $::env(SLACK_ODB)
foreach lib $::env(SLACK_LIBS) {
  read_liberty $lib
}
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
puts "corner $::env(SLACK_CORNER)"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "slack report done"
exit 0
