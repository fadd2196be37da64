# PC quarter of the energy bench
set quarter 5.0
set period [expr {4 * $quarter}]
set transition [expr {0.3 * $quarter}]

# Liberty file, cell, its load in pF and the run folder
foreach name {LIBERTY CELL LOAD POWER_DIR} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "power: $name is not set"
    exit 1
  }
}
set cell $env(CELL)
set load $env(LOAD)
if {![string is double -strict $load] || $load <= 0} {
  puts stderr "power: LOAD reads '$load', not a load in pF"
  exit 1
}
file mkdir $env(POWER_DIR)

read_liberty $env(LIBERTY)
set cells [get_lib_cells -quiet */$cell]
if {[llength $cells] != 1} {
  puts stderr "power: $env(LIBERTY) holds no single $cell"
  exit 1
}

# one cell with its input and output pins as top ports, leaving out a statetable's internal nodes,
# which have no direction
set inputs {}
set outputs {}
foreach pin [get_lib_pins -of_objects [lindex $cells 0]] {
  set name [get_property $pin name]
  switch [get_property $pin direction] {
    input { lappend inputs $name }
    output { lappend outputs $name }
  }
}
foreach name {PC X X_N} {
  if {[lsearch -exact [concat $inputs $outputs] $name] < 0} {
    puts stderr "power: $cell has no pin $name"
    exit 1
  }
}
set netlist [file join $env(POWER_DIR) ${cell}_top.v]
set out [open $netlist w]
puts $out "// written by flow/power.tcl"
puts $out "module top ([join [concat $inputs $outputs] {, }]);"
puts $out "  input [join $inputs {, }];"
puts $out "  output [join $outputs {, }];"
set connections {}
foreach name [concat $inputs $outputs] {
  lappend connections ".$name\($name\)"
}
puts $out "  $cell cell ([join $connections {, }]);"
puts $out "endmodule"
close $out

read_verilog $netlist
link_design top

# PC crosses 50% at the middle of its rise and of its fall
create_clock -name PC -period $period \
  -waveform [list [expr {1.5 * $quarter}] [expr {3.5 * $quarter}]] [get_ports PC]
set_clock_transition $transition [get_clocks PC]
set_load $load [get_ports {X X_N}]

# On toggling data each rail rises and falls in every other cycle, so each makes one
# transition a period. OpenSTA charges an output transition half of rise_power plus
# fall_power, and half of C vdd^2, so X and X_N together cost rise_power plus C vdd^2
# a period, which is the energy PC delivers in one cycle. Pin activities gave zero
# with the edge arcs, hence the global activity.
set_power_activity -global -activity 1 -duty 0.5

# figures for the reader
puts "period_ns = $period"
puts "transition_ns = $transition"
puts "load_pf = $load"
foreach pin {PC X X_N} {
  puts "activity $pin [get_property [get_pins cell/$pin] activity]"
}
report_power -digits 6
