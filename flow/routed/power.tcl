proc fail {message} {
  puts "flow: $message"
  exit 1
}

foreach name {LIBERTY ODB SDC SPEF POWER_JSON} {
  if {![info exists ::env($name)]} { fail "$name is not set" }
}

# DESIGN
foreach step [list "read_liberty $::env(LIBERTY)" "read_db $::env(ODB)" "read_sdc $::env(SDC)" \
                   "read_spef $::env(SPEF)"] {
  if {[catch {eval $step} message]} { fail "$step: $message" }
}
set_propagated_clock [all_clocks]

# ACTIVITY
# Every TSPC input carries one PRBS bit a clk312 cycle, so it toggles at half that rate. The register
# bus is idle once training runs. Every other net takes the activity that OpenSTA propagates.
set_power_activity -input -density 0.0
set_power_activity -input_ports [get_ports din*] -density 0.15625

# POWER
report_power -digits 5
report_power -format json -digits 6 > $::env(POWER_JSON)
