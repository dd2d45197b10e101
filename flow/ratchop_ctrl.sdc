current_design ratchop_ctrl

# CLOCK
# CLK may be high for up to 50.5% of the period. Every half-cycle path runs
# from a falling edge to the next rising one, so the low phase is the short one.
create_clock -name clk -period 10000 -waveform {0 5050} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk en rdy}]
set_load 0.1 [get_ports {rst pd}]   ;# switches in the bias, reset and CMFB blocks
set_load 0.02 [get_ports ck]        ;# the clock generator's input inverter

# RESET RELEASE
# The clock generator holds rst for six delay stages against a dead time of
# four, so rst must fall no more than two stages (about 5 ns at the fast
# corner) before ck rises. Both leave within 5 ns of the CLK edge that releases
# the reset, which bounds their skew. The bound on ck times the clock path
# through the AND gate as data.
set_max_delay 5 -to [get_ports rst]
set_max_delay 5 -from [get_ports clk] -to [get_ports ck]

# ASYNCHRONOUS INPUTS
# EN and rdy only clear the sequencer (and give pd), and the capture
# flip-flop resynchronises the release, so no hold or removal check applies.
# The clear and pd are still bounded, to 1% of a half period.
set_max_delay 50 -ignore_clock_latency -from [get_ports {en rdy}]
set_max_delay 50 -to [get_ports pd]
set_false_path -hold -from [get_ports {en rdy}]

# CLOCK GATE
# ck drives no register, so the timer infers no gating check on the AND gate
# that makes it. The check is set by hand on that gate: gate_open must settle
# before CLK rises and hold until CLK has fallen. The timer pairs a data
# check's edges a period apart, and the multicycles restore the next rising
# edge for setup and the same falling edge for hold.
# A netlist without exactly one such pin stops the flow here, since the check
# would otherwise vanish with a warning.
set enables [get_pins -of_objects [get_nets gate_open] -filter "direction == input"]
if {[llength $enables] != 1} {
  error "clock gate: [llength $enables] enable pins on net gate_open, expected 1"
}
set enable [lindex $enables 0]
set gate [get_cells -of_objects $enable]
foreach clock_pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[get_full_name $clock_pin] eq [get_full_name $enable]} { continue }
  set_data_check -rise_from $clock_pin -to $enable -setup 0
  set_data_check -fall_from $clock_pin -to $enable -hold 0
}
set_multicycle_path -setup 1 -to $enable
set_multicycle_path -hold -1 -to $enable

# SYNCHRONISER HOLD MARGIN
# captured is launched by a falling CLK edge and read by the release
# flip-flop, whose master opens on that edge, and by the clock-gate latch,
# which closes on the rising edge. Each cell orders its own two latches within
# tens of picoseconds, and a transient that stepped over them let captured
# through on the edge that launched it or that closes the reader: rst fell
# half or a whole period early, or ck started a period before it. Every path
# from captured gets at least 2 ns, the length of the CLK edge at whose end
# the solver always stops, so each reader has closed before captured reaches
# it.
# The hold fix may leave a single delay cell as the net's reader, so the
# check is that the net is there and read, since a missing net would drop
# the constraint with a warning.
set sync_nets [get_nets captured]
if {[llength $sync_nets] != 1} {
  error "synchroniser: [llength $sync_nets] nets named captured, expected 1"
}
if {[llength [get_pins -of_objects $sync_nets -filter "direction == input"]] < 1} {
  error "synchroniser: net captured has no reader"
}
set_min_delay 2 -through $sync_nets
