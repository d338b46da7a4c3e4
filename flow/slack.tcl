# COVERAGE
# A register with no clock, a port with no delay or an unconstrained endpoint drops out of the
# worst slack without a word, so each one stops the run.
if {[llength [all_clocks]] != 2} { fail "[llength [all_clocks]] clocks, not clk312 and word_clk" }
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach problem $problems {
  puts "$corner: [lindex $problem 0]"
  foreach item [lrange $problem 1 20] { puts "  $item" }
}
if {[llength $problems] > 0} { fail "$corner: [llength $problems] timing check problems" }

# PATHS
report_checks -path_delay max -group_path_count 5 -format end -digits 3
report_checks -path_delay max -digits 3 -fields {fanout slew cap}
report_checks -path_delay min -digits 3

# FIGURES
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
  fail "$corner: no worst slack ($setup, $hold)"
}
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
puts [format "setup_endpoints_failing_%s = %d" $corner [sta::endpoint_violation_count max]]

# WORST SETUP OF EACH CLOCK
foreach clock {clk312 word_clk} {
  set paths [find_timing_paths -path_delay max -path_group $clock]
  if {[llength $paths] == 0} { fail "$corner: no setup path is captured by $clock" }
  puts [format "setup_slack_%s_%s_ns = %.4f" $clock $corner [get_property [lindex $paths 0] slack]]
}
