# run from the project's root by make block-timing: sta -no_init -exit flow/sta.tcl, one corner a run
foreach name {BLOCK_DIR TOP LIBERTY CORNER QUARTERS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "sta: $name is not set"
    exit 1
  }
}
set block_dir $env(BLOCK_DIR)
set top $env(TOP)
set corner $env(CORNER)
foreach quarter $env(QUARTERS) {
  if {![string is double -strict $quarter] || $quarter <= 0} {
    puts stderr "sta: QUARTERS holds '$quarter', not a quarter in ns"
    exit 1
  }
}

# a PC ramp's slew between the Liberty's slew thresholds, as a share of the quarter
set slew_share 0.3

# the routed netlist with the parasitics that OpenROAD extracted
read_liberty $env(LIBERTY)
read_verilog $block_dir/$top.routed.v
link_design $top
read_spef $block_dir/$top.spef

set data_inputs [get_ports -quiet {A[*] A_N[*] B[*] B_N[*] CI CI_N}]
set phases {PC0 PC1 PC2 PC3}
if {[llength $data_inputs] != 18} {
  puts stderr "sta: $top has [llength $data_inputs] operand ports, not 18"
  exit 1
}

# every data pin of the netlist's instances and every driver with its net
set endpoints {}
foreach pin [get_pins */*] {
  if {[get_property $pin direction] eq "input" && [get_property $pin lib_pin_name] ne "PC"} {
    lappend endpoints $pin
  }
}
foreach pin $endpoints {
  set net [get_nets -of_objects $pin]
  set operand_nets([get_full_name $net]) $net
}
set drivers {}
foreach pin [get_pins */X*] {
  lappend drivers [get_full_name [get_nets -of_objects $pin]]
}

# operands come from drive-2 stages on PC3, and each output feeds one drive-1 input of the stage
# after the last, one phase on
set operand_driver ecrl_buf_2
set output_load [get_property [get_lib_pins */ecrl_buf_1/A] capacitance]
set output_names {}
foreach port [all_outputs] {
  lappend output_names [get_full_name $port]
}
set last_phases {}
foreach pin [get_pins */X*] {
  if {[lsearch -exact $output_names [get_full_name [get_nets -of_objects $pin]]] >= 0} {
    set instance [string range [get_full_name $pin] 0 [expr {[string last / [get_full_name $pin]] - 1}]]
    set phase [get_full_name [get_nets -of_objects [get_pins $instance/PC]]]
    if {[lsearch -exact $last_phases $phase] < 0} {
      lappend last_phases $phase
    }
  }
}
if {[llength $last_phases] != 1 || [lsearch -exact $phases [lindex $last_phases 0]] < 0} {
  puts stderr "sta: the outputs leave on [llength $last_phases] phases ($last_phases), not on one PC"
  exit 1
}
set capture_phase [lindex $phases [expr {([lsearch -exact $phases [lindex $last_phases 0]] + 1) % 4}]]

set net_report $block_dir/net_check_$corner.txt
set rows [open $block_dir/timing_$corner.tsv w]
puts $rows "# written by flow/sta.tcl"
puts $rows "quarter_ns\tkind\tpin\tlimit\tvalue\tslack"

foreach quarter $env(QUARTERS) {
  # the four phases a quarter apart, each crossing 50% in the middle of its rise and 75% a quarter
  # into its fall, the Liberty's input thresholds
  set period [expr {4 * $quarter}]
  set transition [expr {$slew_share * $quarter}]
  foreach clock [all_clocks] {
    delete_clock $clock
  }
  foreach phase $phases {
    set k [string index $phase end]
    set rise [expr {($k + 0.5) * $quarter}]
    set fall [expr {($k + 2.25) * $quarter}]
    create_clock -name $phase -period $period -waveform [list $rise $fall] [get_ports $phase]
  }
  set_clock_transition $transition [all_clocks]

  set_driving_cell -lib_cell $operand_driver -pin X -from_pin PC \
    -input_transition_rise $transition -input_transition_fall $transition $data_inputs
  set_input_delay 0 -clock PC3 $data_inputs
  set_load $output_load [all_outputs]
  set_output_delay 0 -clock $capture_phase [all_outputs]

  # setup at every data pin
  foreach pin $endpoints {
    set slack [get_property $pin slack_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      puts stderr "sta: $quarter ns: [get_full_name $pin] has no setup slack ('$slack')"
      exit 1
    }
    puts $rows "$quarter\tsetup\t[get_full_name $pin]\t\t\t$slack"
  }

  # loads and slews of every driven net, each net on its own, since the violation counts and the
  # violator list of this OpenSTA leave out a net over its limit that the per-net report shows
  foreach net_name $drivers {
    report_check_types -max_capacitance -max_slew -net $net_name -verbose -digits 6 > $net_report
    set channel [open $net_report]
    set text [read $channel]
    close $channel
    foreach {heading kind} {"max slew" max_transition "max capacitance" max_capacitance} {
      set pattern "Pin (\\S+) \[v^\]\\s+$heading\\s+(\\S+)\\s+\\S+\\s+(\\S+)\\s+-+\\s+Slack\\s+(\\S+)"
      if {![regexp $pattern $text -> checked limit value slack]} {
        puts stderr "sta: $quarter ns: no $heading check on net $net_name"
        exit 1
      }
      puts $rows "$quarter\t$kind\t$checked\t$limit\t$value\t$slack"
    }
  }

  # the per-net report leaves out ports, so each operand's load goes to the reader, which takes
  # the limit from the driving cell
  puts $rows "$quarter\tdriving_cell\t$operand_driver/X\t\t\t"
  foreach port $data_inputs {
    set name [get_full_name $port]
    if {![info exists operand_nets($name)]} {
      puts stderr "sta: operand $name feeds no instance"
      exit 1
    }
    set load [$operand_nets($name) capacitance [sta::cmd_scene] max]
    puts $rows "$quarter\tinput_load\t$name\t\t[expr {$load * 1e12}]\t"
  }

  # the rising setup path of every endpoint, which shows the PC slew at each launching instance
  # and feeds the second opinion
  report_checks -path_delay max -rise_to [concat $endpoints [all_outputs]] -group_path_count 10000 \
    -endpoint_path_count 1 -fields {cap slew} -digits 6 -no_line_splits > $block_dir/paths_${corner}_$quarter.rpt
}
close $rows
file delete $net_report
