# D PIN BUDGET
# Every d bit changes inside this window after its own clk2g edge at the block's clock pin,
# rising for d[3:0] and falling for d[7:4]. The constraints and the retimer bench read it.
set d_change_earliest_ps 40
set d_change_latest_ps 140

# D PATH WIRE LOADS
# Wire capacitance in fF on each net of the d path in the netlist that the lane simulates: the
# d registers' clock net, and each d register's output and port net. The routed block's
# extracted nets must stay at or under these. The clock net is the clk2g pin's own, which also
# reaches the tree's root.
set d_clock_wire_ff 3.0
set d_data_wire_ff 0.3
