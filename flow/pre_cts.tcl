# D BRANCH OFF THE PIN FOR THE TREE
# The tree builder takes the d path's first buffer as one of the clk2g pin's sinks and moves it
# behind the tree, and builds a tree of its own on the branch. The buffer's input is therefore
# lifted off the pin while the tree is built, and post_cts.tcl puts it back on the pin's net.
set first [[ord::get_db_block] findInst u_serializer.u_d_clock_0]
if {$first eq "NULL"} { error "the d path has no cell u_serializer.u_d_clock_0" }
set first_input [$first findITerm A]
if {[$first_input getNet] ne [[[ord::get_db_block] findBTerm clk2g] getNet]} {
  error "u_serializer.u_d_clock_0/A is not on the clk2g pin's net before the tree"
}
$first setDoNotTouch 0
$first_input disconnect
$first setDoNotTouch 1
