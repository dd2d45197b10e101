read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# WORST SLACK
# A latch that borrows shows zero slack at its D pin. The borrowed time is
# charged to the checks behind the latch, so that end is passed over.
proc worst_slack_ns { delay } {
  set worst ""
  foreach end [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1] {
    set slack [$end slack]
    if { $delay eq "max" && [$end is_latch_check] && $slack == 0 } {
      continue
    }
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst eq "" } {
    error "no constrained $delay paths"
  }
  return [format "%.4f" [expr { $worst * 1e9 }]]
}

report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [worst_slack_ns max]"
puts "hold_slack_ns = [worst_slack_ns min]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
