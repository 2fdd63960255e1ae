read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(MILAN_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# CONSTRAINT CHECK
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
  puts $problems
  error "the constraints leave parts of the design untimed"
}

# SLACK
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e20} {
    error "no timed path found"
  }
}

set file [open $::env(SLACK_FILE) w]
puts $file "setup_ns $setup"
puts $file "hold_ns $hold"
close $file
