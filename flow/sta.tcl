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

# CONSTRAINED ENDS
if {![check_setup -verbose -unconstrained_endpoints]} {
  error "unconstrained endpoints"
}

# CLOCK GATE
# The enable of the AND gate that makes ck must be timed by the data check of
# the SDC, and must be launched by a falling CLK edge, since it may change only
# while CLK is low. A latch of the wrong polarity launches it on the rising edge.
set enables [get_pins -of_objects [get_nets gate_open] -filter "direction == input"]
if { [llength $enables] != 1 } {
  error "clock gate: [llength $enables] enable pins on net gate_open, expected 1"
}
foreach delay { max min } {
  sta::redirect_string_begin
  report_checks -to $enables -path_delay $delay -group_path_count 100 -endpoint_path_count 100 -format json
  set report [sta::redirect_string_end]
  set paths [regexp -all {"startpoint":} $report]
  set checks [regexp -all {"type": "data_check"} $report]
  set falling [regexp -all {"source_clock": "clk",\s*"source_clock_edge": "fall"} $report]
  if { $checks == 0 || $checks != $paths } {
    error "clock gate: $checks of $paths $delay paths to [get_full_name $enables] end in its data check"
  }
  if { $falling != $paths } {
    error "clock gate: [expr { $paths - $falling }] of $paths $delay paths to [get_full_name $enables] are not launched by a falling CLK edge"
  }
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
