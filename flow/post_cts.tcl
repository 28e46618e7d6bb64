# D PATH AFTER THE TREE
# The d registers, lifted off the clk2g pin for the tree by pre_cts.tcl, go back on the pin's
# own net. Every other connection of the d path is checked as the RTL writes it: each register
# drives its own port buffer, the only cell on its d port.
set block [ord::get_db_block]
set pin_net [[$block findBTerm clk2g] getNet]

proc d_path_cell {name} {
  set instance [[ord::get_db_block] findInst u_serializer.$name]
  if {$instance eq "NULL"} { error "the d path has no cell u_serializer.$name" }
  return $instance
}

proc net_cells {net} {
  set names {}
  foreach iterm [$net getITerms] { lappend names "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]" }
  return [lsort $names]
}

proc expect_cells {net expected} {
  set found [net_cells $net]
  if {$found ne [lsort $expected]} { error "net [$net getName] connects $found, not [lsort $expected]" }
}

foreach bit {0 1 2 3 4 5 6 7} {
  set register [d_path_cell u_d_register_$bit]
  set clock_input [$register findITerm CLK]
  if {[$clock_input getNet] ne "NULL"} {
    error "u_serializer.u_d_register_$bit/CLK is on [[$clock_input getNet] getName] after the tree"
  }
  $register setDoNotTouch 0
  $clock_input connect $pin_net
  $register setDoNotTouch 1
}
$pin_net setDoNotTouch 1

foreach bit {0 1 2 3 4 5 6 7} {
  expect_cells [[[d_path_cell u_d_register_$bit] findITerm Q] getNet] \
    [list u_serializer.u_d_register_$bit/Q u_serializer.u_d_port_$bit/A]
  set port_net [[$block findBTerm "d\[$bit\]"] getNet]
  expect_cells $port_net [list u_serializer.u_d_port_$bit/Y]
}
set launching [lsort [lmap register [get_fanin -to [get_ports {d[*]}] -startpoints_only -only_cells -flat] {
  get_full_name $register
}]]
if {$launching ne [lsort [lmap bit {0 1 2 3 4 5 6 7} { string cat u_serializer.u_d_register_ $bit }]]} {
  error "d is launched by $launching, not the eight d registers"
}

# PORT BUDGETS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(MITE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# TIMING REPAIR
# The host's inputs and comp_out count from the clk500 port, about 130 ps ahead of the logic's
# registers at the slow corner, so hold repair pads every one of them and needs more buffers
# than the default fifth of the design.
repair_timing_helper -max_buffer_percent 50
detailed_placement
check_placement -verbose
