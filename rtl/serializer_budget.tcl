# D PIN BUDGET
# Every d bit changes inside this window after its own clk2g edge at the block's clock pin,
# rising for d[3:0] and falling for d[7:4]. The constraints and the retimer bench read it.
set d_change_earliest_ps 40
set d_change_latest_ps 140
