source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk2g -period 500 [get_ports clk2g]  ;# ps and fF, as in the kit's Liberty

# Created on the divider's own register, clk500 crashes the clock tree builder, so it starts
# at the buffer behind the register.
create_generated_clock -name clk500 -source [get_ports clk2g] -divide_by 4 [get_pins u_clk500_root/Y]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_driving_cell -lib_cell BUFx4f_ASAP7_75t_L -pin Y [get_ports clk2g]
set_load 4 [all_outputs]

# PORT BUDGETS
set fast [at_mean_arrival clk2g]
set slow [at_mean_arrival clk500]

# The reset is the logic's and is timed on clk500, with the short budget of the serializer's
# registers. They take it on the clk2g tree, ahead of clk500's by the divider, which leaves
# their hold room and costs setup.
set_input_delay {*}$slow -max 150 [get_ports rst_n]
set_input_delay {*}$slow -min 0 [get_ports rst_n]

set host_inputs [get_ports {addr[*] wdata[*] we words_in[*] comp_out}]
set_input_delay {*}$slow -max 800 $host_inputs
set_input_delay {*}$slow -min 0 $host_inputs

set controls [get_ports {rdata[*] driver_enable deemph_code[*] term_code[*] cal_enable comp_swap}]
set_output_delay {*}$slow -max 800 $controls
set_output_delay {*}$slow -min 0 $controls

# The high nibble leaves on the falling edge of clk2g and is held until the next one.
set_output_delay {*}$fast -max 150 [get_ports {d[0] d[1] d[2] d[3]}]
set_output_delay {*}$fast -min 0 [get_ports {d[0] d[1] d[2] d[3]}]
set_output_delay {*}$fast -clock_fall -max 150 [get_ports {d[4] d[5] d[6] d[7]}]
set_output_delay {*}$fast -clock_fall -min 0 [get_ports {d[4] d[5] d[6] d[7]}]
