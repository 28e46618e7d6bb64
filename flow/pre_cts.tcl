# D REGISTERS OFF THE PIN FOR THE TREE
# The tree builder takes the d registers as sinks of the clk2g pin and puts them behind the tree.
# Their clock inputs are therefore lifted off the pin while the tree is built, and post_cts.tcl
# puts them back on the pin's own net.
set block [ord::get_db_block]
set pin_net [[$block findBTerm clk2g] getNet]
foreach bit {0 1 2 3 4 5 6 7} {
  set register [$block findInst u_serializer.u_d_register_$bit]
  if {$register eq "NULL"} { error "the d path has no cell u_serializer.u_d_register_$bit" }
  set clock_input [$register findITerm CLK]
  if {[$clock_input getNet] ne $pin_net} {
    error "u_serializer.u_d_register_$bit/CLK is not on the clk2g pin's net before the tree"
  }
  $register setDoNotTouch 0
  $clock_input disconnect
  $register setDoNotTouch 1
}
