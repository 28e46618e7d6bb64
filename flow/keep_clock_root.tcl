# The buffer carries the generated clock clk500, so buffer removal and resizing must leave it.
set_dont_touch [get_cells u_clk500_root]
