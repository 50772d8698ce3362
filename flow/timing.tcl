# Controller timing at one library corner

foreach name {CTRL_CORNER CTRL_LIB CTRL_ODB CTRL_SPEF CTRL_SDC CTRL_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set corner $::env(CTRL_CORNER)
set reports $::env(CTRL_REPORTS)

# Load the routed layout and its parasitics
foreach lib $::env(CTRL_LIB) {
  read_liberty $lib
}
read_db $::env(CTRL_ODB)
read_spef $::env(CTRL_SPEF)

# Constrain with the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Require parasitics on every net that has a load. The tree builder's dummy
# loads drive no net, so they are the only drivers left out.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] } {
  error "parasitic annotation report not understood:\n$annotation"
}
if { $partial != 0 } {
  error "$partial drivers are partly without parasitics:\n$annotation"
}
foreach line [split $annotation "\n"] {
  set pin_name [string trim $line]
  if { $pin_name eq "" || [string match "Found *" $pin_name] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin_name]]
  if { $net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] } {
    error "net of $pin_name has no parasitics"
  }
}

# Require every endpoint constrained and every input clocked
with_output_to_variable setup_text { check_setup -verbose }
if { [string trim $setup_text] ne "" } {
  error "check_setup is not clean:\n$setup_text"
}

# Record the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $reports/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/${corner}_electrical.rpt
report_clock_skew -setup > $reports/${corner}_skew.rpt
report_clock_skew -hold >> $reports/${corner}_skew.rpt

# Worst slacks, setup with recovery and bounds, hold with removal
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach value [list $setup_slack $hold_slack] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no constrained path: worst slack $value"
  }
}
puts [format "RESULT %s setup %.4f" $corner $setup_slack]
puts [format "RESULT %s hold %.4f" $corner $hold_slack]

# Count slew, capacitance and fanout limit faults
set electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                       + [sta::max_fanout_violation_count] }]
puts "RESULT $corner electrical $electrical"

# Measure the applied derate as the ratio of the worst register paths'
# arrivals with and without it. A path that starts at a port is left out,
# because its external delay is never derated.
proc register_arrival { side } {
  set ends [find_timing_paths -path_delay $side -from [all_registers -clock_pins] \
              -to [all_registers -data_pins] -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "no register path for $side"
  }
  set path_end [lindex $ends 0]
  return [list [$path_end pin] [$path_end data_arrival_time]]
}
proc plain_arrival { side pin } {
  set ends [find_timing_paths -path_delay $side -from [all_registers -clock_pins] \
              -to $pin -group_path_count 1]
  return [[lindex $ends 0] data_arrival_time]
}
lassign [register_arrival max] late_pin late_derated
lassign [register_arrival min] early_pin early_derated
unset_timing_derate
set late [expr { $late_derated / [plain_arrival max $late_pin] }]
set early [expr { $early_derated / [plain_arrival min $early_pin] }]
puts [format "RESULT %s derate_late %.6f" $corner $late]
puts [format "RESULT %s derate_early %.6f" $corner $early]
