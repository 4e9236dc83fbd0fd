# Routed control logic at one corner

# Load the routed database
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Time the slow and fast corners
if {$::env(FLOW_CORNER) ne "typical"} {
  check_setup -verbose
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  exit
}

# Put div_out at its rate in lock
# The SDC's div_out is the shortest period of a search, which would count the MASH and its
# clock tree three times as often as the lock case runs them.
create_clock -name div_out -period $::env(FLOW_DIV_PERIOD) [get_ports div_out]
set_propagated_clock [get_clocks div_out]

# Read the lock case's activity
set activity [dict create]
set file [open $::env(FLOW_ACTIVITY)]
while {[gets $file line] >= 0} {
  lassign $line name toggles duty
  dict set activity $name [list $toggles $duty]
}
close $file

# Annotate input ports and register outputs
foreach port [get_ports * -filter "direction == input"] {
  set name [get_full_name $port]
  if {[dict exists $activity $name] && ![string match {ref_in} $name] && ![string match {div_out} $name]} {
    lassign [dict get $activity $name] toggles duty
    set_power_activity -input_ports $port -activity $toggles -duty $duty -clock ref_in
  }
}
set registers [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] isSequential]} {
    dict set registers [[$inst getMaster] getName] 1
  }
}
set annotated 0
set unannotated {}
foreach cell [get_cells *] {
  if {![dict exists $registers [get_property $cell ref_name]]} {
    continue
  }
  # Clock gates take their enable's activity from the logic in front of them
  if {[string match {*dlclkp*} [get_property $cell ref_name]]} {
    continue
  }
  set name [string map {\\ {}} [get_full_name $cell]]
  # Registers keep their RTL name ahead of Yosys's $_DFF suffix
  set register [regsub {\$_[A-Z0-9_]+_$} $name {}]
  if {![dict exists $activity $register]} {
    lappend unannotated $name
    continue
  }
  lassign [dict get $activity $register] toggles duty
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
    -activity $toggles -duty $duty -clock ref_in
  incr annotated
}
puts "registers annotated: $annotated"
foreach name $unannotated {
  puts "no activity for register $name"
}

# Estimate power
report_power -digits 6

# Measure the placed cells and the die
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE_SPACER"} {
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
  }
}
set die [$block getDieArea]
puts "unannotated_registers = [llength $unannotated]"
puts "area_um2 = [format %.1f $area]"
puts "die_area_um2 = [format %.1f [expr {double([$die dx]) * [$die dy] / $units / $units}]]"
