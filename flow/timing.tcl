proc fail {message} {
  puts "logic-timing: $message"
  exit 1
}

foreach name {LIBERTY NETLIST SDC CORNER} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
set corner $::env(CORNER)

# DESIGN
foreach step [list "read_liberty $::env(LIBERTY)" "read_verilog $::env(NETLIST)" "link_design rx_top" \
                   "read_sdc $::env(SDC)"] {
  if {[catch {eval $step} message]} { fail "$step: $message" }
}
set sta_recovery_removal_checks_enabled 1

source [file join [file dirname [info script]] slack.tcl]
