# The clk500 root carries the generated clock clk500, and the d path and the clk500 port buffer
# are written in kit cells so that the lane simulates the block as it is built. Buffer removal,
# resizing, port buffering and the tree builder must leave these cells and their nets alone.
set_dont_touch [get_cells u_clk500_root]

set kept_cells [get_cells {u_serializer.u_d_register_* u_serializer.u_d_port_* u_serializer.u_clk500_port}]
if {[llength $kept_cells] != 17} { error "the d path and clk500 port have [llength $kept_cells] kit cells, not 17" }
set_dont_touch $kept_cells

foreach cell $kept_cells {
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}
