# One corner of the routed sequencer: parasitics, slack and power

# inputs from flow/sequencer.tcl
foreach name {TIMING_ODB TIMING_LIB TIMING_RULES TIMING_SDC TIMING_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "timing.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics from the kit's own extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# constraint check
sta::redirect_string_begin
check_setup -verbose
set setup_issues [string trim [sta::redirect_string_end]]
if {$setup_issues ne ""} {
  puts $setup_issues
  puts stderr "timing.tcl: check_setup found problems"
  exit 1
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# switching activity of a frame
# rst_n and the wake latch hold still while a frame runs, and det gives one pulse every
# other 50 ns slot (0.4 transitions a cycle), about what an NRZ pattern gives.
set_power_activity -input_ports [get_ports {rst_n wake_latch}] -activity 0
set_power_activity -input_ports [get_ports det] -activity 0.4 -duty 0.1
report_power

# OpenSTA gives a huge slack when no path is timed
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [sta::worst_slack $min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    puts stderr "timing.tcl: no timed path for $name ($slack)"
    exit 1
  }
  puts "$name = [format %.4f $slack]"
}
puts "power_w = [format %.6g [lindex [sta::design_power [sta::cmd_scene]] 3]]"
