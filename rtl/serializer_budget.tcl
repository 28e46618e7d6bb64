# D PIN BUDGET
# Every d bit changes inside this window after its own clk2g edge at the block's clock pin,
# rising for d[3:0] and falling for d[7:4]. The constraints and the retimer bench read it.
# The late edge is 180 ps, not 140, because the flow's slow library (0.63 V, 100 C) puts the kit
# cells 3.2 to 3.5 times later than the schematic at ff_cold, and no d path then meets 40 ps on
# transistors at ff_cold and 140 ps in that library. The retimers keep their margin at 180 ps.
set d_change_earliest_ps 40
set d_change_latest_ps 180

# D PATH WIRE LOADS
# Wire capacitance in fF on each net of the d path in the netlist that the lane simulates: the
# clock branch's nets, and each d register's output and port net. The routed block's extracted
# nets must stay at or under these.
set d_clock_wire_ff 1.2
set d_data_wire_ff 0.3
