# Skirl logic timing at one corner

# Load the routed block at one corner
foreach library $::env(SKIRL_LIBERTY) {
  read_liberty $library
}
read_db $::env(SKIRL_ODB)
read_sdc $::env(SKIRL_SDC)
read_spef $::env(SKIRL_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
check_setup -verbose
report_parasitic_annotation

# Report the closest paths of every group
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_power

# Check antennas
# The ASAP7 technology LEF has no antenna rules, so this finds nothing unless rules are added.
check_antennas

# Count signal nets that join two or more pins and have no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "skirl unrouted_nets = $unrouted"

# Measure the die and count the cells
set microns [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "skirl die_area_um2 = [expr {double([$die dx]) * [$die dy] / $microns / $microns}]"
puts "skirl core_area_um2 = [expr {double([$core dx]) * [$core dy] / $microns / $microns}]"
set instances 0
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  incr instances
  set master [$inst getMaster]
  if {[$master getType] ni {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
  }
}
puts "skirl instances = $instances"
puts "skirl cells = $cells"
puts "skirl cell_area_um2 = $cell_area"
