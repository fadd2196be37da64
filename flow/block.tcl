# run from the project's root by make block, with openroad -threads fixed by the Makefile
foreach name {FLOW_HOME BLOCK_DIR NETLIST TOP CELL_LEFS SITE_LEF LIBERTY SETTINGS UTILISATION} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "block: $name is not set"
    exit 1
  }
}
set block_dir $env(BLOCK_DIR)
set utilisation $env(UTILISATION)
if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation >= 100} {
  puts stderr "block: UTILISATION reads '$utilisation', not a percentage"
  exit 1
}
set start [clock milliseconds]
file mkdir $block_dir
source $env(SETTINGS)

# technology, wells, site and cells
read_lef $env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
source [file join [file dirname [info script]] wells.tcl]
read_lef $env(SITE_LEF)
foreach lef $env(CELL_LEFS) {
  read_lef $lef
}
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design $env(TOP)

# core from the netlist's cells at the stated utilisation, near square, on whole sites and rows
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set site_master NULL
foreach library [[ord::get_db] getLibs] {
  if {[$library findSite $site] != "NULL"} {
    set site_master [$library findSite $site]
  }
}
if {$site_master == "NULL"} {
  puts stderr "block: no site $site in $env(SITE_LEF)"
  exit 1
}
set site_width [expr {[$site_master getWidth] / double($units)}]
set row_height [expr {[$site_master getHeight] / double($units)}]
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($units * $units)}]
}
set core_goal [expr {$cell_area * 100.0 / $utilisation}]
set rows [expr {max(1, round(sqrt($core_goal) / $row_height))}]
set sites [expr {int(ceil($core_goal / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# the margin leaves room for the block's pins and the straps' ends
set margin_x [expr {10 * $site_width}]
set margin_y [expr {2 * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
initialize_floorplan -site $site -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_ecrl_tracks

# taps, supplies and pins
tapcell -distance $tap_distance -tapcell_master ecrl_tap -tap_prefix TAP_
source [file join [file dirname [info script]] pdn.tcl]

# placement with the pins placed between two global passes, every gap filled with the one-site tap
set density [expr {min(0.95, $utilisation / 100.0 + 0.1)}]
global_placement -skip_io -density $density
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $density
detailed_placement
filler_placement -prefix FILL_ ecrl_tap
check_placement

# PC0 to PC3 route as signal nets under the PC rule, never buffered and never given a tree
set widths {}
foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] == "ROUTING"} {
    set name [$layer getName]
    if {[dict exists $pc_widths $name]} {
      lappend widths $name [dict get $pc_widths $name]
    } else {
      lappend widths $name [expr {[$layer getWidth] / double($units)}]
    }
  }
}
create_ndr -name pc_rule -width $widths
foreach phase {PC0 PC1 PC2 PC3} {
  assign_ndr -ndr pc_rule -net $phase
}

# routing
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $block_dir/route_drc.rpt -or_seed 1 -verbose 1
write_db $block_dir/$env(TOP).odb
write_def $block_dir/$env(TOP).def

# parasitics for the block's timing run, with the netlist as routed less its taps and fills
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_HOME)/platforms/sky130hs/rcx_patterns.rules
write_spef $block_dir/$env(TOP).spef
write_verilog -remove_cells {ecrl_tap} $block_dir/$env(TOP).routed.v
sta::with_output_to_variable wire_length { report_wire_length -detailed_route -summary }
set report [open $block_dir/wire_length.txt w]
puts -nonewline $report $wire_length
close $report

# figures for the block report
set figures [open $block_dir/figures.tsv w]
puts $figures "utilisation_stated\t$utilisation"
puts $figures "core_width_um\t$core_width"
puts $figures "core_height_um\t$core_height"
puts $figures "rows\t$rows"
puts $figures "die_width_um\t$die_width"
puts $figures "die_height_um\t$die_height"
puts $figures "site_width_um\t$site_width"
puts $figures "row_height_um\t$row_height"
foreach instance [$block getInsts] {
  set name [$instance getName]
  set master [[$instance getMaster] getName]
  set width [expr {[[$instance getMaster] getWidth] / double($units)}]
  if {[string match TAP_* $name]} {
    set role tap
  } elseif {[string match FILL_* $name]} {
    set role fill
  } else {
    set role netlist
  }
  puts $figures "instance\t$name\t$master\t$role\t$width"
}
puts $figures "threads\t[ord::thread_count]"
puts $figures "cores\t[exec nproc]"
puts $figures "wall_s\t[expr {([clock milliseconds] - $start) / 1000.0}]"
close $figures
