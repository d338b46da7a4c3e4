proc fail {message} {
  puts "flow: $message"
  exit 1
}

foreach name {LIBERTY ODB SDC SPEF CORNER} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}
set corner $::env(CORNER)

# DESIGN
# One Liberty a session, so a generated clock's latency comes from this corner alone.
foreach step [list "read_liberty $::env(LIBERTY)" "read_db $::env(ODB)" "read_sdc $::env(SDC)" \
                   "read_spef $::env(SPEF)"] {
  if {[catch {eval $step} message]} { fail "$step: $message" }
}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

source [file join [file dirname [info script]] .. slack.tcl]
