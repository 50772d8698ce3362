# Controller layout checks

foreach name {CTRL_ODB CTRL_REPORTS} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}
set reports $::env(CTRL_REPORTS)
read_db $::env(CTRL_ODB)
set block [ord::get_db_block]

# Count routing shorts and spacing faults on the final layout
set drc_file $reports/final_drc.rpt
file delete $drc_file
drt::check_drc -output_file $drc_file
if { ![file exists $drc_file] } {
  error "check_drc wrote no report"
}
set handle [open $drc_file]
set drc_count [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
puts "CHECK routing_drc $drc_count"

# Count antenna faults
set antenna_count [check_antennas -report_file $reports/final_antennas.rpt]
if { ![string is integer -strict $antenna_count] } {
  error "check_antennas returned '$antenna_count'"
}
puts "CHECK antenna $antenna_count"

# Count signal nets with two or more pins and no wire
set unrouted_count 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted_count
  }
}
puts "CHECK unrouted $unrouted_count"

# Count placement faults: overlaps, off-site or off-row cells
set placement_file $reports/final_placement.rpt
file delete $placement_file
if { [catch { check_placement -verbose -report_file_name $placement_file } message] } {
  puts "check_placement: $message"
  if { ![file exists $placement_file] } {
    error "check_placement failed and wrote no report"
  }
  set handle [open $placement_file]
  set placement_count [regexp -all {"visited"} [read $handle]]
  close $handle
  set placement_count [expr { max(1, $placement_count) }]
} else {
  set placement_count 0
}
puts "CHECK placement $placement_count"
