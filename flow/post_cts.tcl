# D REGISTERS ON THE CLK2G PIN
# The tree puts 60 to 75 ps between the clk2g pin and its registers at the slow corner, which
# with a register and a port buffer behind it takes d past the window's late edge. The eight
# registers that drive d are therefore taken off the tree and clocked from the pin's own net.
# A branch of its own keeps the kit's port buffer and leaves the tree builder's settings alone.
set block [ord::get_db_block]
set pin_net [[$block findBTerm clk2g] getNet]
set d_registers [get_fanin -to [get_ports {d[*]}] -startpoints_only -only_cells -flat]
if {[llength $d_registers] != 8} { error "d is driven by [llength $d_registers] registers, not 8" }
foreach register $d_registers {
  set instance [sta::sta_to_db_inst $register]
  set clock_pin [$instance findITerm CLK]
  $clock_pin disconnect
  $clock_pin connect $pin_net
  $instance setDoNotTouch 1
}

# The port buffers are one size up, which moves about 4 ps of the slow corner's late side to
# 2 ps of the fast corner's early side. Hold repair would pad d toward the flow's 20 ps hold
# margin and spend the window's late side, so the d cells and nets are fixed from here on.
set port_buffer [[ord::get_db] findMaster BUFx3_ASAP7_75t_L]
foreach bit {0 1 2 3 4 5 6 7} {
  set port_net [[$block findBTerm "d\[$bit\]"] getNet]
  set buffers [$port_net getITerms]
  if {[llength $buffers] != 1} { error "d\[$bit\] has [llength $buffers] cells on its net, not one port buffer" }
  set buffer [[lindex $buffers 0] getInst]
  $buffer swapMaster $port_buffer
  $buffer setDoNotTouch 1
  foreach net [list $port_net [[$buffer findITerm A] getNet]] { $net setDoNotTouch 1 }
}

# PORT BUDGETS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(MITE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
