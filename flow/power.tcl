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

# one cell with its pins as top ports
set netlist [file join $env(POWER_DIR) ${cell}_top.v]
set out [open $netlist w]
puts $out "// written by flow/power.tcl"
puts $out "module top (A, A_N, PC, X, X_N);"
puts $out "  input A, A_N, PC;"
puts $out "  output X, X_N;"
puts $out "  $cell cell (.A(A), .A_N(A_N), .PC(PC), .X(X), .X_N(X_N));"
puts $out "endmodule"
close $out

read_liberty $env(LIBERTY)
if {[llength [get_lib_cells -quiet */$cell]] != 1} {
  puts stderr "power: $env(LIBERTY) holds no single $cell"
  exit 1
}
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
